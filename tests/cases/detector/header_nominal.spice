* A corner header of a nominal run, in the form signoff writes for `--samples 0` (the mismatch
* switch off, a seed set all the same; made up for tests/test_detector.py: the kit's includes left
* out)
* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=1 
.temp 27
.param vdd=1.8
