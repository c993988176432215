v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
alron_dcint.sch  DC loop integrator, mode logic and TIA guard
----------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=in_s}
C {ipin.sym} -400 -500 0 0 {name=p2 lab=in_d}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=dc_loop_on}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=hi}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=hi_b}
C {ipin.sym} -400 -380 0 0 {name=p8 lab=nb}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=pb}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=vhold}
C {opin.sym} -400 -320 0 0 {name=p11 lab=vint_o}
C {opin.sym} -400 -300 0 0 {name=p12 lab=on}
C {opin.sym} -400 -280 0 0 {name=p13 lab=on_b}
C {iopin.sym} -400 -260 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=vss}
T {---- mode logic and TIA comparator ----} -100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=on_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=dc_loop_on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pin inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=dc_loop_on}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=on_b}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {PMOS half of the pin inverter, twice MBN1 for equal edges} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=on}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=on_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {drives both leaves} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=on_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=on}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {PMOS half of the output inverter, twice MBN2} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MGS L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=gs}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=in_s}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=ng}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {compares in_s with in_d, about 2 fF on each input} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MGD L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=gd}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=in_d}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=ng}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
T {matches MGS} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MGT L=8 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l25 lab=ng}
C {lab_pin.sym} 400 220 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 440 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l28 lab=vss}
T {tail, five long units from nb, in strong inversion for matching} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 220 0 0 {name=MGPS L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l30 lab=gs}
C {lab_pin.sym} 860 250 0 1 {name=l31 lab=gs}
C {lab_pin.sym} 860 220 0 1 {name=l32 lab=vdd}
T {long, so the copies match} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=MGPD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1240 220 0 0 {name=l34 lab=gd}
C {lab_pin.sym} 1280 250 0 1 {name=l35 lab=gd}
C {lab_pin.sym} 1280 220 0 1 {name=l36 lab=vdd}
T {diode of the in_d side, long like MGPS} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MGCD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l38 lab=gd}
C {lab_pin.sym} 1700 250 0 1 {name=l39 lab=flag}
C {lab_pin.sym} 1700 220 0 1 {name=l40 lab=vdd}
T {copy of the in_d side} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MGQD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=flag}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=kd}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
T {cascode: the units keep the tail's Vds} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MGKD L=8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l45 lab=kd}
C {lab_pin.sym} 400 440 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 440 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l48 lab=vss}
T {four tail units: flag rises once in_s is about 60 mV under in_d} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 440 0 0 {name=MGCS L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l50 lab=gs}
C {lab_pin.sym} 860 470 0 1 {name=l51 lab=flag_hi}
C {lab_pin.sym} 860 440 0 1 {name=l52 lab=vdd}
T {copy of the in_s side} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MGQS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l53 lab=flag_hi}
C {lab_pin.sym} 1240 440 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1280 470 0 1 {name=l55 lab=ks}
C {lab_pin.sym} 1280 440 0 1 {name=l56 lab=vss}
T {cascode of the in_s side, as MGQD} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MGKS L=8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l57 lab=ks}
C {lab_pin.sym} 1660 440 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1700 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l60 lab=vss}
T {flag_hi rises once light overloads the TIA} 1740 480 0 0 0.2 0.2 {}
T {---- guard and overload pump, into vint ----} -100 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MCN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=vint_o}
C {lab_pin.sym} -20 860 0 0 {name=l62 lab=flag}
C {lab_pin.sym} 20 890 0 1 {name=l63 lab=uc}
C {lab_pin.sym} 20 860 0 1 {name=l64 lab=vss}
T {lowers vint while the sink collapses the TIA; standard Vt and long: 40 pA at ff_hot with flag low} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=MCS L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l65 lab=uc}
C {lab_pin.sym} 400 860 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 440 890 0 1 {name=l67 lab=ce}
C {lab_pin.sym} 440 860 0 1 {name=l68 lab=vss}
T {0.39 uA at tt, about three times the integrator's largest output in the high range} 480 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=MCW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l69 lab=uc}
C {lab_pin.sym} 820 860 0 0 {name=l70 lab=hi_b}
C {lab_pin.sym} 860 890 0 1 {name=l71 lab=uc2}
C {lab_pin.sym} 860 860 0 1 {name=l72 lab=vss}
T {adds MCS2 in the low range} 900 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 860 0 0 {name=MCS2 L=4 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l73 lab=uc2}
C {lab_pin.sym} 1240 860 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1280 890 0 1 {name=l75 lab=ce}
C {lab_pin.sym} 1280 860 0 1 {name=l76 lab=vss}
T {three more units in the low range: 1.5 uA against the integrator's 0.63 uA} 1320 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=MCE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l77 lab=ce}
C {lab_pin.sym} 1660 860 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1700 890 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1700 860 0 1 {name=l80 lab=vss}
T {source switch: no guard current while the loop is held} 1740 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l81 lab=pu}
C {lab_pin.sym} -20 1080 0 0 {name=l82 lab=flag_hi}
C {lab_pin.sym} 20 1110 0 1 {name=l83 lab=us}
C {lab_pin.sym} 20 1080 0 1 {name=l84 lab=vss}
T {switches the overload pump on with flag_hi, minimum size} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=MUS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l85 lab=us}
C {lab_pin.sym} 400 1080 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 440 1110 0 1 {name=l87 lab=ue}
C {lab_pin.sym} 440 1080 0 1 {name=l88 lab=vss}
T {0.4 uA at ss_cold, above the integrator's largest output} 480 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1080 0 0 {name=MUW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l89 lab=us}
C {lab_pin.sym} 820 1080 0 0 {name=l90 lab=hi_b}
C {lab_pin.sym} 860 1110 0 1 {name=l91 lab=us2}
C {lab_pin.sym} 860 1080 0 1 {name=l92 lab=vss}
T {a stronger pump would overshoot within the gate filter's delay} 900 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1080 0 0 {name=MUS2 L=2 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l93 lab=us2}
C {lab_pin.sym} 1240 1080 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 1280 1110 0 1 {name=l95 lab=ue}
C {lab_pin.sym} 1280 1080 0 1 {name=l96 lab=vss}
T {two more units in the low range} 1320 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1080 0 0 {name=MUE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 1 {name=l97 lab=ue}
C {lab_pin.sym} 1660 1080 0 0 {name=l98 lab=on}
C {lab_pin.sym} 1700 1110 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1700 1080 0 1 {name=l100 lab=vss}
T {source switch: no pump current while the loop is held} 1740 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MUP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=pu}
C {lab_pin.sym} 20 1330 0 1 {name=l103 lab=pu}
C {lab_pin.sym} 20 1300 0 1 {name=l104 lab=vdd}
T {pump mirror diode, the size of MUO} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=MUO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l106 lab=pu}
C {lab_pin.sym} 440 1330 0 1 {name=l107 lab=vint_o}
C {lab_pin.sym} 440 1300 0 1 {name=l108 lab=vdd}
T {raises vint while light overloads the TIA; standard Vt with pu at vdd, so it leaks fA} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MUR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l110 lab=flag_hi}
C {lab_pin.sym} 860 1330 0 1 {name=l111 lab=pu}
C {lab_pin.sym} 860 1300 0 1 {name=l112 lab=vdd}
T {pulls pu to vdd while flag_hi is low} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MUH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1240 1300 0 0 {name=l114 lab=on}
C {lab_pin.sym} 1280 1330 0 1 {name=l115 lab=pu}
C {lab_pin.sym} 1280 1300 0 1 {name=l116 lab=vdd}
T {pulls pu to vdd while the loop is held} 1320 1340 0 0 0.2 0.2 {}
T {---- input low-pass ----} -100 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1720 0 0 {name=RLP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1690 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 0 1750 0 1 {name=l118 lab=ip}
C {lab_pin.sym} -20 1720 0 0 {name=l119 lab=vss}
T {100 kOhm, no DC current} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1720 0 0 {name=CLP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l120 lab=ip}
C {lab_pin.sym} 420 1750 0 1 {name=l121 lab=vss}
T {with the pair's gates, 1.4 MHz keeps the data out} 480 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1720 0 0 {name=RLN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1690 0 1 {name=l122 lab=outn}
C {lab_pin.sym} 840 1750 0 1 {name=l123 lab=in}
C {lab_pin.sym} 820 1720 0 0 {name=l124 lab=vss}
T {matches RLP} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1720 0 0 {name=CLN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1690 0 1 {name=l125 lab=in}
C {lab_pin.sym} 1260 1750 0 1 {name=l126 lab=vss}
T {matches CLP} 1320 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1720 0 0 {name=MZN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1690 0 1 {name=l127 lab=ip}
C {lab_pin.sym} 1660 1720 0 0 {name=l128 lab=on_b}
C {lab_pin.sym} 1700 1750 0 1 {name=l129 lab=in}
C {lab_pin.sym} 1700 1720 0 1 {name=l130 lab=vss}
T {shorts the pair's inputs while held, so the hold switch carries only the offset current} 1740 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1940 0 0 {name=MZP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l131 lab=in}
C {lab_pin.sym} -20 1940 0 0 {name=l132 lab=on}
C {lab_pin.sym} 20 1970 0 1 {name=l133 lab=ip}
C {lab_pin.sym} 20 1940 0 1 {name=l134 lab=vdd}
T {PMOS half of the input short, lvt for 0.7 V at ss_cold} 60 1980 0 0 0.2 0.2 {}
T {---- transconductor ----} -100 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2360 0 0 {name=MT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -20 2360 0 0 {name=l136 lab=pb}
C {lab_pin.sym} 20 2390 0 1 {name=l137 lab=t}
C {lab_pin.sym} 20 2360 0 1 {name=l138 lab=vdd}
T {tail, 4.5 uA from pb} 60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2360 0 0 {name=M1 L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2330 0 1 {name=l139 lab=t}
C {lab_pin.sym} 400 2360 0 0 {name=l140 lab=ip}
C {lab_pin.sym} 440 2390 0 1 {name=l141 lab=a1}
C {lab_pin.sym} 440 2360 0 1 {name=l142 lab=t}
T {256 um^2 each for matching; gm/Id 15, so the mirrors count less} 480 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2360 0 0 {name=M2 L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2330 0 1 {name=l143 lab=t}
C {lab_pin.sym} 820 2360 0 0 {name=l144 lab=in}
C {lab_pin.sym} 860 2390 0 1 {name=l145 lab=a2}
C {lab_pin.sym} 860 2360 0 1 {name=l146 lab=t}
T {vint rises, and the sink with it, while outp - outn is positive} 900 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2360 0 0 {name=MD1 L=20 W=0.5 nf=1 mult=66 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2330 0 1 {name=l147 lab=a1}
C {lab_pin.sym} 1240 2360 0 0 {name=l148 lab=a1}
C {lab_pin.sym} 1280 2390 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1280 2360 0 1 {name=l150 lab=vss}
T {66 units of the output mirrors, long for matching} 1320 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2360 0 0 {name=MD2 L=20 W=0.5 nf=1 mult=66 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2330 0 1 {name=l151 lab=a2}
C {lab_pin.sym} 1660 2360 0 0 {name=l152 lab=a2}
C {lab_pin.sym} 1700 2390 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1700 2360 0 1 {name=l154 lab=vss}
T {matches MD1} 1740 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2580 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l155 lab=vint_o}
C {lab_pin.sym} -20 2580 0 0 {name=l156 lab=vhold}
C {lab_pin.sym} 20 2610 0 1 {name=l157 lab=x1}
C {lab_pin.sym} 20 2580 0 1 {name=l158 lab=vss}
T {cascode from vhold, so both output mirrors see the same drain voltage} 60 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2580 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2550 0 1 {name=l159 lab=p2}
C {lab_pin.sym} 400 2580 0 0 {name=l160 lab=vhold}
C {lab_pin.sym} 440 2610 0 1 {name=l161 lab=x2}
C {lab_pin.sym} 440 2580 0 1 {name=l162 lab=vss}
T {matches MC1} 480 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2580 0 0 {name=MO1A L=20 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2550 0 1 {name=l163 lab=x1}
C {lab_pin.sym} 820 2580 0 0 {name=l164 lab=a1}
C {lab_pin.sym} 860 2610 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 860 2580 0 1 {name=l166 lab=vss}
T {2 units: divides by 33, the high range's gain} 900 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2580 0 0 {name=MO2A L=20 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2550 0 1 {name=l167 lab=x2}
C {lab_pin.sym} 1240 2580 0 0 {name=l168 lab=a2}
C {lab_pin.sym} 1280 2610 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1280 2580 0 1 {name=l170 lab=vss}
T {matches MO1A} 1320 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2580 0 0 {name=MO1B L=20 W=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2550 0 1 {name=l171 lab=x1}
C {lab_pin.sym} 1660 2580 0 0 {name=l172 lab=g1}
C {lab_pin.sym} 1700 2610 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1700 2580 0 1 {name=l174 lab=vss}
T {7 more units in the low range: gain ratio 4.5} 1740 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MO2B L=20 W=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l175 lab=x2}
C {lab_pin.sym} -20 2800 0 0 {name=l176 lab=g2}
C {lab_pin.sym} 20 2830 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l178 lab=vss}
T {matches MO1B} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2800 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l179 lab=g1}
C {lab_pin.sym} 400 2800 0 0 {name=l180 lab=hi_b}
C {lab_pin.sym} 440 2830 0 1 {name=l181 lab=a1}
C {lab_pin.sym} 440 2800 0 1 {name=l182 lab=vss}
T {joins MO1B's gates to a1 in the low range only, so they load a1 only there} 480 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2800 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2770 0 1 {name=l183 lab=g1}
C {lab_pin.sym} 820 2800 0 0 {name=l184 lab=hi}
C {lab_pin.sym} 860 2830 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 860 2800 0 1 {name=l186 lab=vss}
T {holds MO1B off in the high range} 900 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2800 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l187 lab=g2}
C {lab_pin.sym} 1240 2800 0 0 {name=l188 lab=hi_b}
C {lab_pin.sym} 1280 2830 0 1 {name=l189 lab=a2}
C {lab_pin.sym} 1280 2800 0 1 {name=l190 lab=vss}
T {matches MG1} 1320 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2800 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 1 {name=l191 lab=g2}
C {lab_pin.sym} 1660 2800 0 0 {name=l192 lab=hi}
C {lab_pin.sym} 1700 2830 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1700 2800 0 1 {name=l194 lab=vss}
T {matches MK1} 1740 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3020 0 0 {name=MPM L=16 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} -20 3020 0 0 {name=l196 lab=gp}
C {lab_pin.sym} 20 3050 0 1 {name=l197 lab=p2}
C {lab_pin.sym} 20 3020 0 1 {name=l198 lab=vdd}
T {PMOS mirror; standard Vt matches twice as well as lvt} 60 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3020 0 0 {name=MPO L=16 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2990 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 400 3020 0 0 {name=l200 lab=gp}
C {lab_pin.sym} 440 3050 0 1 {name=l201 lab=vint_o}
C {lab_pin.sym} 440 3020 0 1 {name=l202 lab=vdd}
T {matches MPM} 480 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 3020 0 0 {name=MPH L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2990 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 3020 0 0 {name=l204 lab=p2}
C {lab_pin.sym} 860 3050 0 1 {name=l205 lab=gp}
C {lab_pin.sym} 860 3020 0 1 {name=l206 lab=vss}
T {drives the PMOS gates from p2, so their capacitance does not slow the mirror} 900 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3020 0 0 {name=MPS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2990 0 1 {name=l207 lab=gp}
C {lab_pin.sym} 1240 3020 0 0 {name=l208 lab=nb}
C {lab_pin.sym} 1280 3050 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1280 3020 0 1 {name=l210 lab=vss}
T {0.7 uA for MPH} 1320 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3020 0 0 {name=MPW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2990 0 1 {name=l211 lab=gp}
C {lab_pin.sym} 1660 3020 0 0 {name=l212 lab=hi_b}
C {lab_pin.sym} 1700 3050 0 1 {name=l213 lab=gq}
C {lab_pin.sym} 1700 3020 0 1 {name=l214 lab=vss}
T {adds MPS2 in the low range} 1740 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=MPS2 L=2 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l215 lab=gq}
C {lab_pin.sym} -20 3240 0 0 {name=l216 lab=nb}
C {lab_pin.sym} 20 3270 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 3240 0 1 {name=l218 lab=vss}
T {four more units in the low range, where the mirror carries 4.5 times the current} 60 3280 0 0 0.2 0.2 {}
T {---- integrator and hold ----} -100 3560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3660 0 0 {name=CINT L=20 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} -20 3660 0 0 {name=l220 lab=vint_o}
C {lab_pin.sym} 20 3690 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 20 3660 0 1 {name=l222 lab=vss}
T {30 pF, lvt so it stays inverted above 0.6 V} 60 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3660 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 3630 0 1 {name=l223 lab=vint_o}
C {lab_pin.sym} 400 3660 0 0 {name=l224 lab=on_b}
C {lab_pin.sym} 440 3690 0 1 {name=l225 lab=vhold}
C {lab_pin.sym} 440 3660 0 1 {name=l226 lab=vss}
T {holds vint at the null while off; lvt, since vhold sits at 0.7 V} 480 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3660 0 0 {name=MHP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3630 0 1 {name=l227 lab=vhold}
C {lab_pin.sym} 820 3660 0 0 {name=l228 lab=on}
C {lab_pin.sym} 860 3690 0 1 {name=l229 lab=vint_o}
C {lab_pin.sym} 860 3660 0 1 {name=l230 lab=vdd}
T {PMOS half of the hold switch, lvt at its least length} 900 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3660 0 0 {name=CP2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3630 0 1 {name=l231 lab=p2}
C {lab_pin.sym} 1260 3690 0 1 {name=l232 lab=vss}
T {about 120 fF: keeps the mirror's own loop from peaking} 1320 3700 0 0 0.2 0.2 {}
T {---- wiring ----} -100 3980 0 0 0.3 0.3 {}
C {capa.sym} 0 4080 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 0 4050 0 1 {name=l233 lab=ip}
C {lab_pin.sym} 0 4110 0 1 {name=l234 lab=vss}
T {wire estimate} 10 4120 0 0 0.2 0.2 {}
C {capa.sym} 420 4080 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 420 4050 0 1 {name=l235 lab=in}
C {lab_pin.sym} 420 4110 0 1 {name=l236 lab=vss}
T {wire estimate} 430 4120 0 0 0.2 0.2 {}
C {capa.sym} 840 4080 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 840 4050 0 1 {name=l237 lab=t}
C {lab_pin.sym} 840 4110 0 1 {name=l238 lab=vss}
T {wire estimate} 850 4120 0 0 0.2 0.2 {}
C {capa.sym} 1260 4080 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 1260 4050 0 1 {name=l239 lab=a1}
C {lab_pin.sym} 1260 4110 0 1 {name=l240 lab=vss}
T {wire estimate} 1270 4120 0 0 0.2 0.2 {}
C {capa.sym} 1680 4080 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 1680 4050 0 1 {name=l241 lab=a2}
C {lab_pin.sym} 1680 4110 0 1 {name=l242 lab=vss}
T {wire estimate} 1690 4120 0 0 0.2 0.2 {}
C {capa.sym} 0 4300 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 0 4270 0 1 {name=l243 lab=p2}
C {lab_pin.sym} 0 4330 0 1 {name=l244 lab=vss}
T {wire estimate} 10 4340 0 0 0.2 0.2 {}
C {capa.sym} 420 4300 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 420 4270 0 1 {name=l245 lab=flag}
C {lab_pin.sym} 420 4330 0 1 {name=l246 lab=vss}
T {wire estimate} 430 4340 0 0 0.2 0.2 {}
C {capa.sym} 840 4300 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 4270 0 1 {name=l247 lab=pu}
C {lab_pin.sym} 840 4330 0 1 {name=l248 lab=vss}
T {wire estimate} 850 4340 0 0 0.2 0.2 {}
C {capa.sym} 1260 4300 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 1260 4270 0 1 {name=l249 lab=uc}
C {lab_pin.sym} 1260 4330 0 1 {name=l250 lab=vss}
T {wire estimate} 1270 4340 0 0 0.2 0.2 {}
C {capa.sym} 1680 4300 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1680 4270 0 1 {name=l251 lab=ng}
C {lab_pin.sym} 1680 4330 0 1 {name=l252 lab=vss}
T {wire estimate} 1690 4340 0 0 0.2 0.2 {}
C {capa.sym} 0 4520 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 4490 0 1 {name=l253 lab=kd}
C {lab_pin.sym} 0 4550 0 1 {name=l254 lab=vss}
T {wire estimate} 10 4560 0 0 0.2 0.2 {}
C {capa.sym} 420 4520 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 420 4490 0 1 {name=l255 lab=ks}
C {lab_pin.sym} 420 4550 0 1 {name=l256 lab=vss}
T {wire estimate} 430 4560 0 0 0.2 0.2 {}
C {capa.sym} 840 4520 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 840 4490 0 1 {name=l257 lab=gs}
C {lab_pin.sym} 840 4550 0 1 {name=l258 lab=vss}
T {wire estimate} 850 4560 0 0 0.2 0.2 {}
C {capa.sym} 1260 4520 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 1260 4490 0 1 {name=l259 lab=gd}
C {lab_pin.sym} 1260 4550 0 1 {name=l260 lab=vss}
T {wire estimate} 1270 4560 0 0 0.2 0.2 {}
C {capa.sym} 1680 4520 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 1680 4490 0 1 {name=l261 lab=flag_hi}
C {lab_pin.sym} 1680 4550 0 1 {name=l262 lab=vss}
T {wire estimate} 1690 4560 0 0 0.2 0.2 {}
C {capa.sym} 0 4740 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 0 4710 0 1 {name=l263 lab=us}
C {lab_pin.sym} 0 4770 0 1 {name=l264 lab=vss}
T {wire estimate} 10 4780 0 0 0.2 0.2 {}
C {capa.sym} 420 4740 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 420 4710 0 1 {name=l265 lab=us2}
C {lab_pin.sym} 420 4770 0 1 {name=l266 lab=vss}
T {wire estimate} 430 4780 0 0 0.2 0.2 {}
C {capa.sym} 840 4740 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 840 4710 0 1 {name=l267 lab=uc2}
C {lab_pin.sym} 840 4770 0 1 {name=l268 lab=vss}
T {wire estimate} 850 4780 0 0 0.2 0.2 {}
C {capa.sym} 1260 4740 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 1260 4710 0 1 {name=l269 lab=ce}
C {lab_pin.sym} 1260 4770 0 1 {name=l270 lab=vss}
T {wire estimate} 1270 4780 0 0 0.2 0.2 {}
C {capa.sym} 1680 4740 0 0 {name=Cw20 m=1 value=1f}
C {lab_pin.sym} 1680 4710 0 1 {name=l271 lab=ue}
C {lab_pin.sym} 1680 4770 0 1 {name=l272 lab=vss}
T {wire estimate} 1690 4780 0 0 0.2 0.2 {}
C {capa.sym} 0 4960 0 0 {name=Cw21 m=1 value=1f}
C {lab_pin.sym} 0 4930 0 1 {name=l273 lab=g1}
C {lab_pin.sym} 0 4990 0 1 {name=l274 lab=vss}
T {wire estimate} 10 5000 0 0 0.2 0.2 {}
C {capa.sym} 420 4960 0 0 {name=Cw22 m=1 value=1f}
C {lab_pin.sym} 420 4930 0 1 {name=l275 lab=g2}
C {lab_pin.sym} 420 4990 0 1 {name=l276 lab=vss}
T {wire estimate} 430 5000 0 0 0.2 0.2 {}
C {capa.sym} 840 4960 0 0 {name=Cw23 m=1 value=2f}
C {lab_pin.sym} 840 4930 0 1 {name=l277 lab=gp}
C {lab_pin.sym} 840 4990 0 1 {name=l278 lab=vss}
T {wire estimate} 850 5000 0 0 0.2 0.2 {}
C {capa.sym} 1260 4960 0 0 {name=Cw24 m=1 value=1f}
C {lab_pin.sym} 1260 4930 0 1 {name=l279 lab=gq}
C {lab_pin.sym} 1260 4990 0 1 {name=l280 lab=vss}
T {wire estimate} 1270 5000 0 0 0.2 0.2 {}
C {capa.sym} 1680 4960 0 0 {name=Cw25 m=1 value=1f}
C {lab_pin.sym} 1680 4930 0 1 {name=l281 lab=x1}
C {lab_pin.sym} 1680 4990 0 1 {name=l282 lab=vss}
T {wire estimate} 1690 5000 0 0 0.2 0.2 {}
C {capa.sym} 0 5180 0 0 {name=Cw26 m=1 value=1f}
C {lab_pin.sym} 0 5150 0 1 {name=l283 lab=x2}
C {lab_pin.sym} 0 5210 0 1 {name=l284 lab=vss}
T {wire estimate} 10 5220 0 0 0.2 0.2 {}
