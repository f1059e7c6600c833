# Worst errors of the scenario study against their targets, drawn by
# zulu-drift write_scenario_report.
# gnuplot -e "datafile='DATA'; outfile='PNG'; transient_target=5; permanent_target=0.1" reports/scenario_errors.gp
# DATA: index, scenario, worst |ΔVth_tran error| (%), worst |ΔVth_perm error| (mV).
set terminal pngcairo size 720,520 font ",8"
set output outfile
set multiplot layout 2,1
set logscale y
set grid ytics lc rgb "#dddddd"
set xtics rotate by 60 right noenhanced font ",7"
set key outside top center horizontal
set style fill solid 0.6
set boxwidth 0.6
set bmargin 8
set ylabel "worst |ΔVth_tran error| (%)" noenhanced
plot datafile using 1:3:xtic(2) with boxes lc rgb "#d62728" title "PSB against FST", \
     transient_target with lines dt 2 lw 2 lc rgb "#000000" title sprintf("target %g%%", transient_target)
set ylabel "worst |ΔVth_perm error| (mV)" noenhanced
plot datafile using 1:4:xtic(2) with boxes lc rgb "#1f77b4" title "PSB against FST", \
     permanent_target with lines dt 2 lw 2 lc rgb "#000000" title sprintf("target %g mV", permanent_target)
unset multiplot
