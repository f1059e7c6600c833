define_mission balanced_1h -duration 1h -temperature 125 -default_probability 0.5 -float_high 0.5 -seed 1
