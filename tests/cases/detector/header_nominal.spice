* A corner header of a nominal run (made up for tests/test_detector.py: the kit's includes
* left out)
* tt
.temp 27
.param vdd=1.8
