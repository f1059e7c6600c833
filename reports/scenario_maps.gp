# Worst ΔVth_tran errors of the scenario study on each trap map, drawn by
# zulu-drift write_scenario_report.
# gnuplot -e "datafile='DATA'; outfile='PNG'; transient_target=5; names='A B C'" reports/scenario_maps.gp
# DATA: index, scenario, then the worst |ΔVth_tran error| (%) on each map of NAMES, NaN where not run.
set terminal pngcairo size 820,460 font ",8"
set output outfile
set logscale y
set grid ytics lc rgb "#dddddd"
set xtics rotate by 60 right noenhanced font ",7"
set key outside top center horizontal noenhanced width 2
set style fill solid 0.7
set bmargin 12
set ylabel "worst |ΔVth_tran error| (%)" noenhanced
count = words(names)
width = 0.8 / count
set boxwidth width
plot datafile using 1:(NaN):xtic(2) notitle, \
     for [i=1:count] datafile using ($1 - 0.4 + (i - 0.5) * width):(column(2 + i)) with boxes lc i title word(names, i), \
     transient_target with lines dt 2 lw 2 lc rgb "#000000" title sprintf("target %g%%", transient_target)
