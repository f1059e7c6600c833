define_mission clock_mixed -duration 10y -temperature 125 -frequency {* 10 C 1 B1 1 S 1 TE_B 1} -duty {* 0.25 C 0.5 B1 0.5 S 0.5 TE_B 0.5} -float_high 1 -seed 4
