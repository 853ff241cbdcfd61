* ---------------------------------------------------------------------------
* pa_comparator.spice   StrongARM latch with offset trim and SR latch
* ---------------------------------------------------------------------------

.subckt pa_comparator inp inn strobe trim5 trim4 trim3 trim2 trim1 trim0 better vdd vss

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

* Input pair and tail
XMtail    tail  strobe vss  vss sg13_lv_nmos w=4u    l=0.13u
XMinp     left  inp    tail vss sg13_lv_nmos w=16u   l=0.5u  ng=4        $ 8 um2, about 2 mV sigma with the latch
XMinn     right inn    tail vss sg13_lv_nmos w=16u   l=0.5u  ng=4

* Regeneration
XMcrossnl outl  outr   left vss sg13_lv_nmos w=3u    l=0.3u         $ long for matching, the latch set half the offset
XMcrossnr outr  outl   right vss sg13_lv_nmos w=3u    l=0.3u
XMcrosspl outl  outr   vdd  vdd sg13_lv_pmos w=3u    l=0.3u
XMcrosspr outr  outl   vdd  vdd sg13_lv_pmos w=3u    l=0.3u

* Precharge
* The tail is precharged too. Left floating, it couples a step on one hold into the other through the input pair.
XMprel    left  strobe vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMprer    right strobe vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMpreol   outl  strobe vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMpreor   outr  strobe vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMpretail tail  strobe vdd  vdd sg13_lv_pmos w=1u    l=0.13u

* ---------------------------------------------------------------------------
* Offset trim
* ---------------------------------------------------------------------------

* Each unit adds about 1.2 % of the input pair's W/L to one side, 0.6 mV to 1.2 mV at the input.
* The inn side gets the binary-weighted units and the inp side a fixed 32, so code 32 balances
* the unit counts. The inp side also carries the 31 units that are never switched on, to match the
* drain loads. Every unit is 0.25 um by 0.67 um, repeated as fingers, so the bits ratio exactly.
* A narrower unit loses half its current against the pair at ss cold and shrinks the range.
* Every unit has a twin on the other input that shares its source and drains into vdd. The
* twin takes the same channel charge from the other hold at the strobe, so the kickback
* does not follow the code.
* Every unit source is precharged with the latch. Left floating, an off unit ends each strobe in a
* different state and takes charge from its hold.

* Switched units on inn
XMtrimn0  right inn    srcn0 vss sg13_lv_nmos w=0.25u l=0.67u ng=1      $ one unit
XMtrimn1  right inn    srcn1 vss sg13_lv_nmos w=0.5u  l=0.67u ng=2
XMtrimn2  right inn    srcn2 vss sg13_lv_nmos w=1u    l=0.67u ng=4
XMtrimn3  right inn    srcn3 vss sg13_lv_nmos w=2u    l=0.67u ng=8
XMtrimn4  right inn    srcn4 vss sg13_lv_nmos w=4u    l=0.67u ng=16
XMtrimn5  right inn    srcn5 vss sg13_lv_nmos w=8u    l=0.67u ng=32
XMtwinn0  vdd   inp    srcn0 vss sg13_lv_nmos w=0.25u l=0.67u ng=1      $ kickback twin
XMtwinn1  vdd   inp    srcn1 vss sg13_lv_nmos w=0.5u  l=0.67u ng=2
XMtwinn2  vdd   inp    srcn2 vss sg13_lv_nmos w=1u    l=0.67u ng=4
XMtwinn3  vdd   inp    srcn3 vss sg13_lv_nmos w=2u    l=0.67u ng=8
XMtwinn4  vdd   inp    srcn4 vss sg13_lv_nmos w=4u    l=0.67u ng=16
XMtwinn5  vdd   inp    srcn5 vss sg13_lv_nmos w=8u    l=0.67u ng=32
XMswn0    srcn0 trim0  tail  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1      $ carries unit and twin
XMswn1    srcn1 trim1  tail  vss sg13_lv_nmos w=1u    l=0.13u ng=2
XMswn2    srcn2 trim2  tail  vss sg13_lv_nmos w=2u    l=0.13u ng=4
XMswn3    srcn3 trim3  tail  vss sg13_lv_nmos w=4u    l=0.13u ng=8
XMswn4    srcn4 trim4  tail  vss sg13_lv_nmos w=8u    l=0.13u ng=16
XMswn5    srcn5 trim5  tail  vss sg13_lv_nmos w=16u   l=0.13u ng=32
XMpren0   srcn0 strobe vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren1   srcn1 strobe vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren2   srcn2 strobe vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren3   srcn3 strobe vdd   vdd sg13_lv_pmos w=0.6u  l=0.13u
XMpren4   srcn4 strobe vdd   vdd sg13_lv_pmos w=1.2u  l=0.13u
XMpren5   srcn5 strobe vdd   vdd sg13_lv_pmos w=2.4u  l=0.13u

* Fixed units on inp
* The 31 units that are never switched on are drawn as one device of 31
* fingers with one off switch and one precharge device, since they only
* match the drain load of the switched side.
XMtrimpf  left  inp    srcpf vss sg13_lv_nmos w=7.75u l=0.67u ng=31     $ units 0 to 4, never on
XMtwinpf  vdd   inn    srcpf vss sg13_lv_nmos w=7.75u l=0.67u ng=31
XMswpf    srcpf vss    tail  vss sg13_lv_nmos w=15.5u l=0.13u ng=31
XMprepf   srcpf strobe vdd   vdd sg13_lv_pmos w=2.7u  l=0.13u
XMtrimp5  left  inp    srcp5 vss sg13_lv_nmos w=8u    l=0.67u ng=32     $ the fixed 32
XMtwinp5  vdd   inn    srcp5 vss sg13_lv_nmos w=8u    l=0.67u ng=32
XMswp5    srcp5 vdd    tail  vss sg13_lv_nmos w=16u   l=0.13u ng=32
XMprep5   srcp5 strobe vdd   vdd sg13_lv_pmos w=2.4u  l=0.13u

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------

* Output inverters
* The latch is driven through inverters because its own gate loads change with its state.
XMinvlp   set   outl  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMinvln   set   outl  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinvrp   reset outr  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMinvrn   reset outr  vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR pair
* set rises when inp wins, which sets better.
XMsetp1   setm     reset    vdd  vdd sg13_lv_pmos w=2u   l=0.13u
XMsetp2   better   better_b setm vdd sg13_lv_pmos w=2u   l=0.13u
XMsetn1   better   reset    vss  vss sg13_lv_nmos w=0.5u l=0.13u
XMsetn2   better   better_b vss  vss sg13_lv_nmos w=0.5u l=0.13u
XMrstp1   rstm     set      vdd  vdd sg13_lv_pmos w=2u   l=0.13u
XMrstp2   better_b better   rstm vdd sg13_lv_pmos w=2u   l=0.13u
XMrstn1   better_b set      vss  vss sg13_lv_nmos w=0.5u l=0.13u
XMrstn2   better_b better   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* Wire loads
Cwleft    left  vss  2f                                                 $ estimate
Cwright   right vss  2f                                                 $ estimate
Cwoutl    outl  vss  3f                                                 $ estimate
Cwoutr    outr  vss  3f                                                 $ estimate
Cwbetter  better vss 5f                                                 $ estimate, to the logic buffer

.ends pa_comparator
