define_mission period_80s -duration 1h -temperature 125 -frequency {A 0.0125} -duty {A 0.5} -seed 1
