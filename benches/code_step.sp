Lograd code steps with the bias running
.include ../cells/lograd_pa.spice
.include board.spice

* code 001 from the start, then 010, 011, 100, 011, 111, a 0.5 us pass through 000, and 111
.param t1=15u t2=20u t3=25u t4=30u t5=35u t6=40u t7=40.5u edge=1n
Vbit0 bit0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
Vbit1 bit1 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
Vbit2 bit2 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {t7} 0 {t7+edge} {vdd})
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k

* amplifier with its inputs at rest and the antenna on the board
Xsupply vdd vss board_supply
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25
Xantenna ant ant_rtn board_antenna

* use Gear integration, because trapezoidal steps stalled for minutes in a mismatch sample at ff_cold
.option method=gear

.control
set num_threads=1
save v(xpa.vcas) v(xpa.rep_cas) v(xpa.vbias) v(xpa.cas1) v(xpa.cas2) v(xpa.cas4) v(vss)
tran 2n 45u 0 2n
let level = v(xpa.vcas) - v(vss)
let replica_level = v(xpa.rep_cas) - v(vss)
let bias = v(xpa.vbias) - v(vss)
let line1 = v(xpa.cas1) - v(vss)
let line2 = v(xpa.cas2) - v(vss)
let line4 = v(xpa.cas4) - v(vss)
wrdata code_step.dat level replica_level bias line1 line2 line4
.endc
.end
