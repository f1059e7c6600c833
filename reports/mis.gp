set terminal pngcairo size 640,800 font ",8"
set output outfile
set multiplot layout 2,1 title heading noenhanced
set xlabel "skew (ps), partner's crossing minus the reference's"
set ylabel "delay (ps)"
set key top center noenhanced font ",7" spacing 0.9
# headroom above the curves keeps the key clear of them
set offsets 0, 0, graph 0.3, 0
set grid xtics ytics lc rgb "#dddddd"
set autoscale xfix
count = words(names)

# SERIES AND PARALLEL PANELS
set title title1 noenhanced
plot for [i=1:count] file1 using 1:(column(i + 1)) with linespoints lw 1 pt 7 ps 0.3 lc i title word(names, i)
set title title2 noenhanced
plot for [i=1:count] file2 using 1:(column(i + 1)) with linespoints lw 1 pt 7 ps 0.3 lc i title word(names, i)
unset multiplot
