# Converter model: spectrum and model tests

TEST_TARGETS += model-test

.PHONY: model-test

model-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_spectrum.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_model.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_agreement.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_model_frontend.py'

# Datasheet curves, drawn from a small run folder
TEST_TARGETS += datasheet-test

.PHONY: datasheet-test datasheet

datasheet-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_datasheet.py'

# Curves and results table of the datasheet from the last full signoff run
datasheet:
	$(PYTHON) doc/datasheet.py $(BUILD)/signoff/jurvane
