* synthetic test input for tests/test_datasheet.py: the cell list that signoff writes
* tical_core, extracted by the project
* tical_core
