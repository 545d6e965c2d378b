# Front-end residue measurement

TEST_TARGETS += residue-post-test

.PHONY: residue-post-test

residue-post-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_residue_post.py'
