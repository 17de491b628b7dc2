# error of the written library's delays and slews against the kit's own
# tables at one corner, from signoff's models/reference.CORNER.csv
# gnuplot -e "data='...csv'; output='...png'; corner='tt_025C_1v80'" scripts/error_histogram.gp

set terminal pngcairo size 800,500 noenhanced
set output output
set datafile separator ","
set title "windowfit against the kit's tables, ".corner
set xlabel "error against the kit's table value (%), clipped to 100"
set ylabel "table entries"
set style fill solid 0.6 border -1
set boxwidth 4
clip(x) = x > 100 ? 100 : (x < -100 ? -100 : x)
bin(x) = 5 * floor(clip(x) / 5) + 2.5
set xrange [-105:105]
plot data skip 1 using (bin(100 * ($6 - $7) / abs($7))):(1.0) smooth frequency with boxes notitle
