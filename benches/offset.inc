* ---------------------------------------------------------------------------
* offset.inc   track-and-hold pair and comparator with their drive
* ---------------------------------------------------------------------------

* level is 0.64 vdd, below det in operation
.param level = {0.64*vdd}
.param delta = 0
.param now_at = 35n
.param trim = 32
.param bit5 = {floor(trim/32)}                bit4 = {floor(trim/16)-2*floor(trim/32)}
.param bit3 = {floor(trim/8)-2*floor(trim/16)} bit2 = {floor(trim/4)-2*floor(trim/8)}
.param bit1 = {floor(trim/2)-2*floor(trim/4)}  bit0 = {trim-2*floor(trim/2)}
* trap integration decides every bisection step as gear does and runs a
* third faster (doc/sizing.rst, section 4)
.option method=trap reltol=1e-4

.subckt logic_buffer in out vdd vss
XMp1  mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMn1  mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp2  out mid vdd vdd sg13_lv_pmos w=2u   l=0.13u
XMn2  out mid vss vss sg13_lv_nmos w=1u   l=0.13u
.ends logic_buffer

* Supply and package
Vsupply  supply 0     {vdd}
Rpackage supply pkg   0.2
Lpackage pkg    vdd   1n
Cdecap   vdd    0     10p                  $ estimate, on-chip decoupling

* Detector output
* The source steps by delta between the two samples, behind the detector's own filter.
Vlevel   level_in 0   pwl(0 {level} 16n {level} 17n {level+delta})
Rfollow  level_in hold 1.5k                $ follower and first filter resistor
Chold    hold   0     2p                   $ follower hold and middle filter caps
Rfilter  hold   det   500
Cfilter  det    0     2p

* Logic controls at 100 MHz
* With now_at at 5n both holds track the same level together, as in the trim.
Vbest    best_in   0  pulse(0 {vdd} 5n       50p 50p 10n 200n)
Vnow     now_in    0  pulse(0 {vdd} {now_at} 50p 50p 10n 200n)
Vstrobe  strobe_in 0  pulse(0 {vdd} 50n      50p 50p 10n 200n)
Xbufbest   best_in   track_best vdd 0 logic_buffer
Xbufnow    now_in    track_now  vdd 0 logic_buffer
Xbufstrobe strobe_in strobe     vdd 0 logic_buffer

* Trim code
Vtrim5   trim5_in 0  pwl(0 0 1n {bit5*vdd})
Vtrim4   trim4_in 0  pwl(0 0 1n {bit4*vdd})
Vtrim3   trim3_in 0  pwl(0 0 1n {bit3*vdd})
Vtrim2   trim2_in 0  pwl(0 0 1n {bit2*vdd})
Vtrim1   trim1_in 0  pwl(0 0 1n {bit1*vdd})
Vtrim0   trim0_in 0  pwl(0 0 1n {bit0*vdd})
Xbuftrim5  trim5_in trim5 vdd 0 logic_buffer
Xbuftrim4  trim4_in trim4 vdd 0 logic_buffer
Xbuftrim3  trim3_in trim3 vdd 0 logic_buffer
Xbuftrim2  trim2_in trim2 vdd 0 logic_buffer
Xbuftrim1  trim1_in trim1 vdd 0 logic_buffer
Xbuftrim0  trim0_in trim0 vdd 0 logic_buffer

* Track-and-hold pair and comparator
Xhold    det track_best track_now best now vdd 0 pa_track_hold
Xcompare now best strobe trim5 trim4 trim3 trim2 trim1 trim0 better vdd 0 pa_comparator
XMloadp  better_in better vdd vdd sg13_lv_pmos w=1u   l=0.13u    $ logic input
XMloadn  better_in better 0   0   sg13_lv_nmos w=0.5u l=0.13u

* Both holds start at the level that an earlier code left on them.
.ic v(best)={level} v(now)={level}
