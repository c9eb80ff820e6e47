# gnuplot -e "folder='build/sweeps/plots'; png='doc/plot_tuning.png'" scripts/plot_tuning.gp
load folder.'/labels.gp'
set terminal pngcairo size 660,420 font "Sans,9"
set output png
set datafile missing "?"

# SHARED FREQUENCY AXIS
low = 1e9
high = 0
do for [corner in "typical slow fast"] {
    do for [band = 0:3] {
        stats sprintf("%s/tuning_%s_b%d.dat", folder, corner, band) using 2 nooutput
        low = (STATS_min < low) ? STATS_min : low
        high = (STATS_max > high) ? STATS_max : high
    }
}
margin = 0.05 * (high - low)
set yrange [low - margin : high + 2 * margin]
set xrange [0.15:1.45]
set xtics 0.2, 0.4, 1.4
set mxtics 2
set grid xtics ytics mxtics lc rgb "#dddddd"
set key bottom left samplen 1.5 spacing 0.9

set multiplot layout 1, 3 title "Frequency against vtune: transistor runs (points) and the model (lines)" \
    margins 0.1, 0.98, 0.16, 0.85 spacing 0.02, 0
set label 1 tuning_note at screen 0.99, screen 0.02 right font "Sans,7" textcolor rgb "#666666"
do for [corner in "typical slow fast"] {
    set title corner
    set xlabel "vtune (V)"
    if (corner eq "typical") {
        set ylabel "Frequency (GHz)"
        set format y "%.2f"
    } else {
        unset ylabel
        set format y ""
        unset key
    }
    plot for [band = 0:3] sprintf("%s/tuning_%s_b%d.dat", folder, corner, band) using 1:3 \
            with lines lw 1.2 lc band + 1 notitle, \
        for [band = 0:3] sprintf("%s/tuning_%s_b%d.dat", folder, corner, band) using 1:2 \
            with points pt 7 ps 0.45 lc band + 1 title sprintf("band %d", band)
    unset label 1
}
unset multiplot
