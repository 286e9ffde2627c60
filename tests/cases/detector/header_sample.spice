* A corner header of a mismatch sample, in the form signoff writes for a sampled row (made up
* for tests/test_detector.py: the kit's includes left out)
* tt sample 7
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=7 
.temp 27
.param vdd=1.8
