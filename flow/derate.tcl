# Timing derate

# Derate cells and nets by 5 % on early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
