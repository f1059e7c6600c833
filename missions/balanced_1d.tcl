define_mission balanced_1d -duration 1d -temperature 125 -default_probability 0.5 -float_high 0.5 -seed 1
