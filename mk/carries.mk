# Major carries bench: search, line fit and session tests

TEST_TARGETS += carries-test

.PHONY: carries-test

carries-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_carries.py'
