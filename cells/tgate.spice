* ============================================================================
* tgate.spice  CMOS transmission gate for the switched capacitors
* ============================================================================

.subckt tgate a b en enb vdd vss

xn       a         en        b         vss  sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ minimum length, width holds ron near 8.5 kohm at its worst, just above vcm at ss cold
xp       a         enb       b         vdd  sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.35 ad=0.928  as=0.928  pd=6.98 ps=6.98 $ minimum lvt length, scaled with the nfet to keep the crossover just above vcm

.ends tgate
