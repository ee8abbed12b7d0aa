# Test cases

Written by the project. `step_ramp.dat` and `step_flipped.dat` are generated
by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`): known
bitline ramps in ngspice's wrdata layout for tests/test_meas.py.
