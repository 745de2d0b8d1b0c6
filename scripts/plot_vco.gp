# VCO tuning curves from a table of band, vtune_i and frequency
# gnuplot -e "table='...'; output='...'; title='...'" scripts/plot_vco.gp
set terminal pngcairo size 720,480 font ",10" noenhanced
set output output
set xlabel "vtune_i (V)"
set ylabel "frequency (GHz)"
set title title
set key outside right
set grid
set arrow from 0.3, 7.04 to 0.9, 7.04 nohead dashtype 2 linecolor rgb "gray40"
set arrow from 0.3, 7.36 to 0.9, 7.36 nohead dashtype 2 linecolor rgb "gray40"
plot for [band=0:7] table using ($1 == band ? $2 : 1/0):($3/1e9) with linespoints title sprintf("band %d", band)
