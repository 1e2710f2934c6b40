# run by study/bias.tcl, which sets data, output, column, label, choices and window
processes = 'tt ss ff'
colors = '#1b9e77 #d95f02 #7570b3 #e7298a #66a61e #e6ab02'
set terminal pngcairo size 800,550 font 'sans,10'
set output output
set grid
set datafile missing '-'
set xlabel 'temperature (C)'
set ylabel label
set xrange [-50:135]
set xtics (-40, 27, 125)
set offsets 0, 0, graph 0.05, graph 0.05
set key outside right top
set samples 2
plot for [c = 1:words(choices)] for [p = 1:3] data index (c - 1) * 3 + p - 1 using 1:column \
        with linespoints lc rgb word(colors, c) dashtype p pointtype 4 + 2 * p lw 1.5 \
        title word(choices, c).' '.word(processes, p) noenhanced, \
    (window ? 60 : NaN) with lines dashtype 3 lw 1.5 lc 'black' title (window ? 'I_Q window' : ''), \
    (window ? 160 : NaN) with lines dashtype 3 lw 1.5 lc 'black' notitle
