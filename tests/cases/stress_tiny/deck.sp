tiny stress bench
* ---------------------------------------------------------------------------
* deck.sp   bench of the stress enumeration test
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include tiny_top.spice
.global vbias
.param vdd=1.5 half={vdd / 2}

vsup vdd 0 {vdd}
vbias vbias 0 {half}
XTOP vdd drain_n in 0 tiny_top
rload drain_n 0 50 ; load
vin in 0 pulse(0 {vdd} 0 20p 20p 180p 400p)

.control
tran 1p 1n
.endc
.end
