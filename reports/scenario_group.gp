# Trajectories of one group of the scenario study: ΔVth_tran of FST (solid)
# and PSB (dashed) for each scenario, drawn by zulu-drift write_scenario_report.
# gnuplot -e "datafile='DATA'; outfile='PNG'; heading='TITLE'; names='A B ...'" reports/scenario_group.gp
# DATA: time (h), then FST and PSB ΔVth_tran (mV) of each scenario in NAMES.
set terminal pngcairo size 720,440 font ",8"
set output outfile
set title heading noenhanced
set xlabel "time (h), at every 60 s boundary"
set logscale x
set format x "%g"
set autoscale xfix
set ylabel "ΔVth_tran (mV)" noenhanced
set key outside right top noenhanced
set grid xtics ytics lc rgb "#dddddd"
count = words(names)
plot for [i=1:count] datafile using 1:(column(2*i)) with lines lw 0.8 lc i title word(names, i)." FST", \
     for [i=1:count] datafile using 1:(column(2*i+1)) with lines dt 2 lw 0.8 lc i title word(names, i)." PSB"
