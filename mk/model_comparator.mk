# Block simulations for the converter's model

TEST_TARGETS += model-comparator-test

.PHONY: model-comparator-test

model-comparator-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_model_comparator.py'
