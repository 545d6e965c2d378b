# Converter model: spectrum and model tests

TEST_TARGETS += model-test

.PHONY: model-test

model-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_spectrum.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_model.py'
