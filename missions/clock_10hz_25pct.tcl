define_mission clock_10hz_25pct -duration 10y -temperature 125 -frequency {* 10} -duty {* 0.25} -float_high 0.5 -seed 3
