# gnuplot -e "datafile='DATA'; outfile='PNG'; heading='TITLE'" reports/scenarios.gp
set terminal pngcairo size 640,400 font ",9"
set output outfile
set title heading noenhanced
set xlabel "time (h), at every 60 s boundary"
set logscale x
set format x "%g"
set autoscale xfix
set ylabel "ΔVth (mV)"
set key top left
set grid xtics ytics lc rgb "#dddddd"
plot datafile using 1:2 with lines lw 2 lc rgb "#1f77b4" title "FST ΔVth_perm" noenhanced, \
     datafile using 1:4 with lines dt 2 lw 2 lc rgb "#0b3c5d" title "PSB ΔVth_perm" noenhanced, \
     datafile using 1:3 with lines lw 0.7 lc rgb "#d62728" title "FST ΔVth_tran" noenhanced, \
     datafile using 1:5 with lines dt 2 lw 0.7 lc rgb "#000000" title "PSB ΔVth_tran" noenhanced
