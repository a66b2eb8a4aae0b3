# Test cases

Every record in this folder except `netlist_regulator.spice` is written by `generate.py` in this folder (`python3 tests/cases/generate.py`), which gives each its known answer in its comments. Run it again after you change it and commit the records with it. `netlist_regulator.spice` is written by hand for the loop-break tests.
