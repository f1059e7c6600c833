# gnuplot -e "datafile='DATA'; outfile='PNG'; heading='TITLE'" reports/trap_map.gp
set terminal pngcairo size 640,540 font ",10"
set output outfile
set title heading noenhanced
set xlabel "log10 emission time (s)"
set ylabel "log10 capture time (s)"
set cblabel "log10 amplitude (mV)"
set xrange [-6:12]
set yrange [-6:12]
set size ratio 1
set palette rgbformulae 22,13,-31
# empty bins hold 0, whose log is undefined, so they stay blank
plot datafile using 1:2:($3 > 0 ? log10($3) : NaN) with image notitle
