# constraint.sdc's derate, which the step SDCs of ORFS lose
set_timing_derate -early 0.95
set_timing_derate -late 1.05
