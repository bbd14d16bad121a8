# A folder with no tests

`tests/test_make.py` points pytest at this folder as the test stage of `make test`:
pytest collects nothing here and exits 5, which must fail the stage.
