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

* Each unit adds about 0.9 % of the input pair's W/L to one side, 0.56 mV to 1.0 mV at the input
* on average over the range. The inn side gets the binary-weighted units and the inp side a
* fixed 25. The switching point follows the log of the width ratio, so a fixed 32 left the
* positive side short, and 25 balances the two sides. The inp side also carries
* 38 units that are never switched on, to match the drain loads. Every unit is 0.25 um by
* 0.85 um, repeated as fingers, so the bits ratio exactly. The length sets the unit as fine
* as the range at slow_cold allows (-16.2 mV to +18.8 mV there).
* A narrower unit loses half its current against the pair at ss cold and shrinks the range.
* Every unit has a twin on the other input that shares its source and drains into vdd. The
* twin takes the same channel charge from the other hold at the strobe, so the kickback
* does not follow the code.
* Every unit source is precharged with the latch. Left floating, an off unit ends each strobe in a
* different state and takes charge from its hold.

* Switched units on inn
XMtrimn0  right inn    srcn0      vss sg13_lv_nmos w=0.25u l=0.85u ng=1   $ one unit, its length sets the weight
XMtrimn1  right inn    srcn1      vss sg13_lv_nmos w=0.5u  l=0.85u ng=2
XMtrimn2  right inn    srcn2      vss sg13_lv_nmos w=1u    l=0.85u ng=4
XMtrimn3  right inn    srcn3      vss sg13_lv_nmos w=2u    l=0.85u ng=8
XMtrimn4  right inn    srcn4      vss sg13_lv_nmos w=4u    l=0.85u ng=16
XMtrimn5  right inn    srcn5      vss sg13_lv_nmos w=8u    l=0.85u ng=32
XMtwinn0  vdd   inp    srcn0      vss sg13_lv_nmos w=0.25u l=0.85u ng=1   $ kickback twin, as long as its unit
XMtwinn1  vdd   inp    srcn1      vss sg13_lv_nmos w=0.5u  l=0.85u ng=2
XMtwinn2  vdd   inp    srcn2      vss sg13_lv_nmos w=1u    l=0.85u ng=4
XMtwinn3  vdd   inp    srcn3      vss sg13_lv_nmos w=2u    l=0.85u ng=8
XMtwinn4  vdd   inp    srcn4      vss sg13_lv_nmos w=4u    l=0.85u ng=16
XMtwinn5  vdd   inp    srcn5      vss sg13_lv_nmos w=8u    l=0.85u ng=32
XMswn0    srcn0 trim0_gate tail   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ carries unit and twin
XMswn1    srcn1 trim1_gate tail   vss sg13_lv_nmos w=1u    l=0.13u ng=2
XMswn2    srcn2 trim2_gate tail   vss sg13_lv_nmos w=2u    l=0.13u ng=4
XMswn3    srcn3 trim3_gate tail   vss sg13_lv_nmos w=4u    l=0.13u ng=8
XMswn4    srcn4 trim4_gate tail   vss sg13_lv_nmos w=8u    l=0.13u ng=16
XMswn5    srcn5 trim5_gate tail   vss sg13_lv_nmos w=16u   l=0.13u ng=32
XMpren0   srcn0 strobe     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren1   srcn1 strobe     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren2   srcn2 strobe     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u
XMpren3   srcn3 strobe     vdd    vdd sg13_lv_pmos w=0.6u  l=0.13u
XMpren4   srcn4 strobe     vdd    vdd sg13_lv_pmos w=1.2u  l=0.13u
XMpren5   srcn5 strobe     vdd    vdd sg13_lv_pmos w=2.4u  l=0.13u

* Switch gate drivers
* Each trim pin drives its switches through two local inverters. The tail's fall at the strobe
* pulls the switch gates down through their channels. Held only by the logic's buffer, the
* bit 5 gate sagged and weakened the MSB by about 6 units at tt, a fixed -6 mV of offset.
* The last inverter has a 0.25 um pmos for each unit, so every gate sags alike, and the fixed
* units' switch gets the same driver from vdd.
XMmidp0      trim0_mid  trim0      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn0      trim0_mid  trim0      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep0     trim0_gate trim0_mid  vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1    $ one unit's switch
XMgaten0     trim0_gate trim0_mid  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMmidp1      trim1_mid  trim1      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn1      trim1_mid  trim1      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep1     trim1_gate trim1_mid  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=2
XMgaten1     trim1_gate trim1_mid  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMmidp2      trim2_mid  trim2      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn2      trim2_mid  trim2      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep2     trim2_gate trim2_mid  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=4
XMgaten2     trim2_gate trim2_mid  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4
XMmidp3      trim3_mid  trim3      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn3      trim3_mid  trim3      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep3     trim3_gate trim3_mid  vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=8
XMgaten3     trim3_gate trim3_mid  vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
XMmidp4      trim4_mid  trim4      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn4      trim4_mid  trim4      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep4     trim4_gate trim4_mid  vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=16
XMgaten4     trim4_gate trim4_mid  vss vss sg13_lv_nmos w=2.4u  l=0.13u ng=16
XMmidp5      trim5_mid  trim5      vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMmidn5      trim5_mid  trim5      vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMgatep5     trim5_gate trim5_mid  vdd vdd sg13_lv_pmos w=8u    l=0.13u ng=32
XMgaten5     trim5_gate trim5_mid  vss vss sg13_lv_nmos w=4.8u  l=0.13u ng=32
XMmidfixed   fixed_mid  vdd        vss vss sg13_lv_nmos w=0.3u  l=0.13u         $ first stage as in the bit drivers
XMgatefixedp fixed_gate fixed_mid  vdd vdd sg13_lv_pmos w=6.25u l=0.13u ng=25
XMgatefixedn fixed_gate fixed_mid  vss vss sg13_lv_nmos w=3.75u l=0.13u ng=25

* Fixed units on inp
* The 38 units that are never switched on are drawn as one device of 38
* fingers with one off switch and one precharge device, since they only
* match the drain load of the switched side.
XMtrimdummy  left     inp        srcdummy vss sg13_lv_nmos w=9.5u  l=0.85u ng=38    $ never on, 63 drains a side with the fixed 25
XMtwindummy  vdd      inn        srcdummy vss sg13_lv_nmos w=9.5u  l=0.85u ng=38
XMswdummy    srcdummy vss        tail     vss sg13_lv_nmos w=19u   l=0.13u ng=38
XMpredummy   srcdummy strobe     vdd      vdd sg13_lv_pmos w=3.3u  l=0.13u          $ scaled with its 38 units
XMtrimfixed  left     inp        srcfixed vss sg13_lv_nmos w=6.25u l=0.85u ng=25    $ the fixed 25
XMtwinfixed  vdd      inn        srcfixed vss sg13_lv_nmos w=6.25u l=0.85u ng=25
XMswfixed    srcfixed fixed_gate tail     vss sg13_lv_nmos w=12.5u l=0.13u ng=25
XMprefixed   srcfixed strobe     vdd      vdd sg13_lv_pmos w=1.9u  l=0.13u          $ scaled with its 25 units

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
