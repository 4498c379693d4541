# ==============================================================================
# plot_transfer.gp  --  Output transfer in PH1, regulation branch
# ==============================================================================
# Usage: gnuplot -e "table='RUN/transfer.dat'; from=2.3e-6; run='NAME'" scripts/plot_transfer.gp
# Writes doc/transfer_tt.png from the transfer table of a sequence run.

if (!exists("table")) table = "transfer.dat"
if (!exists("from"))  from  = 2.3e-6
if (!exists("run"))   run   = "sequence, tt"

set terminal pngcairo size 900,600 font ",10"
set output "doc/transfer_tt.png"
set multiplot layout 2,1 title sprintf("Output transfer falls in PH1 (%s)", run)

set xrange [from*1e6 : (from + 100e-9)*1e6]
set grid
set key outside right

set ylabel "V"
plot table using ($1*1e6):3 every ::1 with lines title "CLK", \
     table using ($1*1e6):4 every ::1 with lines title "PH1 reg", \
     table using ($1*1e6):5 every ::1 with lines title "PH2 reg"

set xlabel "time (us)"
set ylabel "V"
plot table using ($1*1e6):6 every ::1 with lines title "reg9", \
     table using ($1*1e6):2 every ::1 with lines title "VOUT"

unset multiplot
