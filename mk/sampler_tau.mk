# Even part and third harmonic of the sampler's track time constant

TEST_TARGETS += sampler-tau-post-test

.PHONY: sampler-tau-post-test

sampler-tau-post-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_sampler_tau_post.py'
