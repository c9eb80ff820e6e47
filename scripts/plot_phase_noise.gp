if (!exists("folder")) folder = "build/jitter/plot"
load folder."/title.gp"

set terminal pngcairo size 640,420 font "DejaVu Sans,8"
set output "doc/plot_phase_noise.png"
set title title
set logscale x
set xrange [1e4:1e8]
set yrange [-165:-35]
set format x "10^{%L}"
set xlabel "Offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid xtics ytics lc rgb "#dddddd"
set key top right font ",7" spacing 1.1 box opaque

# Columns of terms.dat: offset, the terms leeson floor gt ref ct tail pair
# supply, then the 1/f parts, the sum and the sum from the spectra
terms = folder."/terms.dat"
plot terms using 1:(10*log10(10**($2/10) + 10**($3/10))) with lines lw 1.5 lc rgb "#1f77b4" title "Leeson, with floor", \
     terms using 1:4 with lines lw 1.5 lc rgb "#d62728" title "Tail gate", \
     terms using 1:5 with lines lw 1.5 lc rgb "#ff7f0e" title "Reference input", \
     terms using 1:6 with lines lw 1.5 lc rgb "#2ca02c" title "Centre tap", \
     terms using 1:7 with lines lw 1.5 lc rgb "#9467bd" title "Tail drain noise", \
     terms using 1:8 with lines lw 1.5 lc rgb "#8c564b" title "Pair common mode", \
     terms using 1:9 with lines lw 1.5 lc rgb "#7f7f7f" title "Supply, 30 nV/rtHz", \
     terms using 1:10 with lines lw 2 dt 2 lc rgb "#e377c2" title "1/f parts (flicker)", \
     terms using 1:11 with lines lw 2.5 lc rgb "black" title "Sum", \
     terms using 1:12 with lines lw 1.5 dt 3 lc rgb "black" title "Sum from the spectra"
