define_mission balanced -duration 10y -temperature 125 -default_probability 0.5 -float_high 0.5 -seed 1
