define_mission idle_low -duration 10y -temperature 125 -default_probability 0.1 -float_high 0.5 -seed 2
