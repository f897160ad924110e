.subckt pm CK DATA POL WAKE PM PMB CKD DONE SELA SELB VDD VSS

* clock
XMCKN ck_bar CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 47 ps into 5 ff at tt, delay table
XMCKP ck_bar CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off asleep with CK high, 0.18 um for 0.032 na/um at ff_hot, leakage table

* master latch, transparent while CK is low
XMTAN master_in ck_bar DATA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 150 ps setup at ss_cold in pm_timing bench
XMTAP master_in CK DATA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMTAN
XMNAN1 master_bar master_in master_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 150 ps setup at ss_cold in pm_timing bench
XMNAN2 master_stack done_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNAN1
XMNAP1 master_bar master_in VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.35 ps/ff per 2 um at tt, delay table
XMNAP2 master_bar done_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears the master in one gate delay
XMKN master_keep master_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the loop short
XMKP master_keep master_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table
XMTBN master_in CK master_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XMTBP master_in ck_bar master_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table
XMMN master master_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 ff of set stack, 0.98 ps/ff per 2 um at tt, delay table
XMMP master master_bar VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMMN

* wake latch
XMSN1 wake_bar CK set_stack VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CK to wake_bar 35 ps at tt, pm_tran bench
XMSN2 set_stack master VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMSN1
XMHN1 wake_bar WAKE hold_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only
XMHN2 hold_stack done_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only
XMSP1 latch_mid CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wake_bar back 0.47 ns after DONE at tt, pm_tran bench
XMSP2 latch_mid master VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMSP1
XMHP1 wake_bar WAKE latch_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMSP1
XMHP2 wake_bar done_bar latch_mid VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMSP1

* pm and pmb drivers, released only after CKD has fallen
XMWKN WAKE wake_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.98 ps/ff per 2 um at tt, delay table
XMWKP WAKE wake_bar VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ off asleep, kept at 10 um and 0.18 um, leakage table
XMPMN PM WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ PM 29 ps after WAKE into the header gate at tt, 0.42 ps/ff per 5 um, delay table
XMPMH PM ckd_copy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only
XMPMP1 pm_mid WAKE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ on asleep, so 0.15 um leaks nothing
XMPMP2 PM ckd_copy pm_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ on asleep
XMPBP1 PMB wake_bar VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ footer on 40 ps before the header at tt, pm_tran bench
XMPBP2 PMB ckd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only
XMPBN1 PMB wake_bar pmb_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on asleep
XMPBN2 pmb_mid ckd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on asleep

* wait
XMRN wait_tail WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 kohm, small beside XRW
XRW wait_ramp wait_tail VSS sky130_fd_pr__res_high_po_0p35 l=4.6 $ 5.2 kohm with its heads
XMRP wait_ramp WAKE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge, on asleep
XCW wait_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 25 ff, rail margin 223 ps at tt in the pulse bench
XMXN wait_sense wait_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near its threshold, rail margin 167 to 283 ps over the corners in the pulse bench
XMXP wait_sense wake_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the trip current, pm_tran corner sweep
XMYN ckd_bar wait_sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.98 ps/ff per 2 um at tt, delay table
XMYP ckd_bar wait_sense VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on asleep
XMCKDN CKD ckd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ CKD fall is not timed
XMCKDP CKD ckd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 60 ff of CKD, 0.54 ps/ff per 10 um at tt, delay table
XMCCN ckd_copy ckd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the pm driver off the CKD net
XMCCP ckd_copy ckd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.7 ps/ff per 1 um at tt, delay table

* done tap, slow to rise and fast to fall
XMD1N done1 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, DONE 1.03 ns after CKD at tt in pm_tran
XMD1P done1 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
XMD2N done2 done1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
XMD2P done2 done1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
XMD3N done3 done2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
XMD3P done3 done2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
XMDNN DONE done3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
XMDNP DONE done3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
XMDBN done_bar DONE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.98 ps/ff per 2 um at tt, delay table
XMDBP done_bar DONE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on asleep

* polarity flip-flop, sampled with DATA
* Its clock inverter and master copy the DATA master's sizes, so POL has DATA's setup and hold,
* and it has its own inverter so that the DATA master's timing is untouched.
XMPCN pol_ck_bar CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMCKN
XMPCP pol_ck_bar CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMCKP
XMPTN pol_in pol_ck_bar POL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMTAN
XMPTP pol_in CK POL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMTAP
XMPIN pol_bar pol_in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the DATA master's nand load on its input
XMPIP pol_bar pol_in VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMNAP1
XMPKN pol_keep pol_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the loop short
XMPKP pol_keep pol_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table
XMPFN pol_in CK pol_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XMPFP pol_in pol_ck_bar pol_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table

* polarity slave, transparent while CK is high
XMQTN pol_slave CK pol_bar VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the enables settle before CKD, which rises 0.54 ns after CK at ss_cold
XMQTP pol_slave pol_ck_bar pol_bar VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMQTN
XMQIN pol_held pol_slave VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives XMENAN and XMENAP
XMQIP pol_held pol_slave VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMQIN
XMQKN pol_slave_keep pol_held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQKP pol_slave_keep pol_held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table
XMQFN pol_slave pol_ck_bar pol_slave_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
XMQFP pol_slave CK pol_slave_keep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum at 0.18 um, leakage table

* path enables, static through the pulse
XMENAN SELA pol_held VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 60 ff of gate and wire settled before CKD at ss_cold, pm_tran bench
XMENAP SELA pol_held VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMENAN, 0.18 um for leakage
XMENBN SELB pol_slave VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMENAN
XMENBP SELB pol_slave VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMENAP

* estimated wire loads
CWCKD CKD VSS 20f
CWPM PM VSS 10f
CWPMB PMB VSS 10f
CWSELA SELA VSS 10f
CWSELB SELB VSS 10f

.ends pm
