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
T {---- mode logic and collapse guard ----} -100 -100 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MGKS L=8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l57 lab=ks}
C {lab_pin.sym} 1660 440 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1700 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l60 lab=vss}
T {flag_hi rises once light overloads the TIA} 1740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=pu}
C {lab_pin.sym} -20 660 0 0 {name=l62 lab=flag_hi}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=us}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MUS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l65 lab=us}
C {lab_pin.sym} 400 660 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 440 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l68 lab=vss}
T {0.4 uA, above the OTA's largest output} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MUS2 L=2 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l69 lab=us2}
C {lab_pin.sym} 820 660 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 860 690 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l72 lab=vss}
T {two more units in the low range} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MUW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l73 lab=us}
C {lab_pin.sym} 1240 660 0 0 {name=l74 lab=hi_b}
C {lab_pin.sym} 1280 690 0 1 {name=l75 lab=us2}
C {lab_pin.sym} 1280 660 0 1 {name=l76 lab=vss}
T {a stronger pump would overshoot within the gate filter's delay} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 660 0 0 {name=MUP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l78 lab=pu}
C {lab_pin.sym} 1700 690 0 1 {name=l79 lab=pu}
C {lab_pin.sym} 1700 660 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MUO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l82 lab=pu}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=vint_o}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=vdd}
T {raises vint while light overloads the TIA} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MCN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l85 lab=vint_o}
C {lab_pin.sym} 400 880 0 0 {name=l86 lab=flag}
C {lab_pin.sym} 440 910 0 1 {name=l87 lab=uc}
C {lab_pin.sym} 440 880 0 1 {name=l88 lab=vss}
T {lowers vint, and so the sink, while the sink collapses the TIA} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MCS L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l89 lab=uc}
C {lab_pin.sym} 820 880 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 860 910 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l92 lab=vss}
T {20 uA, so a collapse clears within a few us} 900 920 0 0 0.2 0.2 {}
T {---- input low-pass ----} -100 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RLP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 0 1330 0 1 {name=l94 lab=ip}
C {lab_pin.sym} -20 1300 0 0 {name=l95 lab=vss}
T {100 kOhm, no DC current} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=CLP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l96 lab=ip}
C {lab_pin.sym} 420 1330 0 1 {name=l97 lab=vss}
T {1 pF: 1.6 MHz keeps the data out} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1300 0 0 {name=RLN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1270 0 1 {name=l98 lab=outn}
C {lab_pin.sym} 840 1330 0 1 {name=l99 lab=in}
C {lab_pin.sym} 820 1300 0 0 {name=l100 lab=vss}
T {matches RLP} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=CLN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l101 lab=in}
C {lab_pin.sym} 1260 1330 0 1 {name=l102 lab=vss}
T {matches CLP} 1320 1340 0 0 0.2 0.2 {}
T {---- transconductor ----} -100 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1720 0 0 {name=MT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -20 1720 0 0 {name=l104 lab=pb}
C {lab_pin.sym} 20 1750 0 1 {name=l105 lab=t}
C {lab_pin.sym} 20 1720 0 1 {name=l106 lab=vdd}
T {tail, 4.5 uA from pb} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1720 0 0 {name=M1 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1690 0 1 {name=l107 lab=t}
C {lab_pin.sym} 400 1720 0 0 {name=l108 lab=ip}
C {lab_pin.sym} 440 1750 0 1 {name=l109 lab=a1}
C {lab_pin.sym} 440 1720 0 1 {name=l110 lab=t}
T {large pair: its offset is the loop's output offset} 480 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1720 0 0 {name=M2 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1690 0 1 {name=l111 lab=t}
C {lab_pin.sym} 820 1720 0 0 {name=l112 lab=in}
C {lab_pin.sym} 860 1750 0 1 {name=l113 lab=a2}
C {lab_pin.sym} 860 1720 0 1 {name=l114 lab=t}
T {vint rises, and the sink with it, while outp - outn is positive} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1720 0 0 {name=MD1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 1 {name=l115 lab=a1}
C {lab_pin.sym} 1240 1720 0 0 {name=l116 lab=a1}
C {lab_pin.sym} 1280 1750 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1280 1720 0 1 {name=l118 lab=vss}
T {strong inversion, so its mismatch counts little} 1320 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1720 0 0 {name=MD2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1690 0 1 {name=l119 lab=a2}
C {lab_pin.sym} 1660 1720 0 0 {name=l120 lab=a2}
C {lab_pin.sym} 1700 1750 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1700 1720 0 1 {name=l122 lab=vss}
T {matches MD1} 1740 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=MO1A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l123 lab=vint_o}
C {lab_pin.sym} -20 1940 0 0 {name=l124 lab=a1}
C {lab_pin.sym} 20 1970 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 1940 0 1 {name=l126 lab=vss}
T {divides by about 20: the high range's gain; long, for matching} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1940 0 0 {name=MO1B L=12.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1910 0 1 {name=l127 lab=vint_o}
C {lab_pin.sym} 400 1940 0 0 {name=l128 lab=a1}
C {lab_pin.sym} 440 1970 0 1 {name=l129 lab=s1}
C {lab_pin.sym} 440 1940 0 1 {name=l130 lab=vss}
T {adds the low range's share, about 1/4.4 in all} 480 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1940 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1910 0 1 {name=l131 lab=s1}
C {lab_pin.sym} 820 1940 0 0 {name=l132 lab=hi_b}
C {lab_pin.sym} 860 1970 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 860 1940 0 1 {name=l134 lab=vss}
T {on in the low range} 900 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1940 0 0 {name=MO2A L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1910 0 1 {name=l135 lab=p2}
C {lab_pin.sym} 1240 1940 0 0 {name=l136 lab=a2}
C {lab_pin.sym} 1280 1970 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1280 1940 0 1 {name=l138 lab=vss}
T {matches MO1A} 1320 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1940 0 0 {name=MO2B L=12.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1910 0 1 {name=l139 lab=p2}
C {lab_pin.sym} 1660 1940 0 0 {name=l140 lab=a2}
C {lab_pin.sym} 1700 1970 0 1 {name=l141 lab=s2}
C {lab_pin.sym} 1700 1940 0 1 {name=l142 lab=vss}
T {matches MO1B} 1740 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l143 lab=s2}
C {lab_pin.sym} -20 2160 0 0 {name=l144 lab=hi_b}
C {lab_pin.sym} 20 2190 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l146 lab=vss}
T {matches MS1} 60 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2160 0 0 {name=MPM L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2130 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 400 2160 0 0 {name=l148 lab=p2}
C {lab_pin.sym} 440 2190 0 1 {name=l149 lab=p2}
C {lab_pin.sym} 440 2160 0 1 {name=l150 lab=vdd}
T {long, for matching and the integrator's DC gain} 480 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2160 0 0 {name=MPO L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2130 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 820 2160 0 0 {name=l152 lab=p2}
C {lab_pin.sym} 860 2190 0 1 {name=l153 lab=vint_o}
C {lab_pin.sym} 860 2160 0 1 {name=l154 lab=vdd}
T {matches MPM} 900 2200 0 0 0.2 0.2 {}
T {---- integrator and hold ----} -100 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2580 0 0 {name=CINT L=20 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -20 2580 0 0 {name=l156 lab=vint_o}
C {lab_pin.sym} 20 2610 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 2580 0 1 {name=l158 lab=vss}
T {30 pF, lvt so it stays inverted above 0.6 V} 60 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2580 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2550 0 1 {name=l159 lab=vint_o}
C {lab_pin.sym} 400 2580 0 0 {name=l160 lab=on_b}
C {lab_pin.sym} 440 2610 0 1 {name=l161 lab=vhold}
C {lab_pin.sym} 440 2580 0 1 {name=l162 lab=vss}
T {holds vint at the null while off} 480 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2580 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2550 0 1 {name=l163 lab=vhold}
C {lab_pin.sym} 820 2580 0 0 {name=l164 lab=on}
C {lab_pin.sym} 860 2610 0 1 {name=l165 lab=vint_o}
C {lab_pin.sym} 860 2580 0 1 {name=l166 lab=vdd}
T {PMOS half of the hold switch, for vhold near mid-supply} 900 2620 0 0 0.2 0.2 {}
T {---- wiring ----} -100 2900 0 0 0.3 0.3 {}
C {capa.sym} 0 3000 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 0 2970 0 1 {name=l167 lab=ip}
C {lab_pin.sym} 0 3030 0 1 {name=l168 lab=vss}
T {wire estimate} 10 3040 0 0 0.2 0.2 {}
C {capa.sym} 420 3000 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 420 2970 0 1 {name=l169 lab=in}
C {lab_pin.sym} 420 3030 0 1 {name=l170 lab=vss}
T {wire estimate} 430 3040 0 0 0.2 0.2 {}
C {capa.sym} 840 3000 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 840 2970 0 1 {name=l171 lab=t}
C {lab_pin.sym} 840 3030 0 1 {name=l172 lab=vss}
T {wire estimate} 850 3040 0 0 0.2 0.2 {}
C {capa.sym} 1260 3000 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 1260 2970 0 1 {name=l173 lab=a1}
C {lab_pin.sym} 1260 3030 0 1 {name=l174 lab=vss}
T {wire estimate} 1270 3040 0 0 0.2 0.2 {}
C {capa.sym} 1680 3000 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 1680 2970 0 1 {name=l175 lab=a2}
C {lab_pin.sym} 1680 3030 0 1 {name=l176 lab=vss}
T {wire estimate} 1690 3040 0 0 0.2 0.2 {}
C {capa.sym} 0 3220 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 0 3190 0 1 {name=l177 lab=p2}
C {lab_pin.sym} 0 3250 0 1 {name=l178 lab=vss}
T {wire estimate} 10 3260 0 0 0.2 0.2 {}
C {capa.sym} 420 3220 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 420 3190 0 1 {name=l179 lab=flag}
C {lab_pin.sym} 420 3250 0 1 {name=l180 lab=vss}
T {wire estimate} 430 3260 0 0 0.2 0.2 {}
C {capa.sym} 840 3220 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 840 3190 0 1 {name=l181 lab=pu}
C {lab_pin.sym} 840 3250 0 1 {name=l182 lab=vss}
T {wire estimate} 850 3260 0 0 0.2 0.2 {}
C {capa.sym} 1260 3220 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 1260 3190 0 1 {name=l183 lab=uc}
C {lab_pin.sym} 1260 3250 0 1 {name=l184 lab=vss}
T {wire estimate} 1270 3260 0 0 0.2 0.2 {}
C {capa.sym} 1680 3220 0 0 {name=Cw10 m=1 value=1f}
C {lab_pin.sym} 1680 3190 0 1 {name=l185 lab=ng}
C {lab_pin.sym} 1680 3250 0 1 {name=l186 lab=vss}
T {wire estimate} 1690 3260 0 0 0.2 0.2 {}
C {capa.sym} 0 3440 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 0 3410 0 1 {name=l187 lab=kd}
C {lab_pin.sym} 0 3470 0 1 {name=l188 lab=vss}
T {wire estimate} 10 3480 0 0 0.2 0.2 {}
C {capa.sym} 420 3440 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 420 3410 0 1 {name=l189 lab=ks}
C {lab_pin.sym} 420 3470 0 1 {name=l190 lab=vss}
T {wire estimate} 430 3480 0 0 0.2 0.2 {}
C {capa.sym} 840 3440 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 840 3410 0 1 {name=l191 lab=gs}
C {lab_pin.sym} 840 3470 0 1 {name=l192 lab=vss}
T {wire estimate} 850 3480 0 0 0.2 0.2 {}
C {capa.sym} 1260 3440 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 1260 3410 0 1 {name=l193 lab=gd}
C {lab_pin.sym} 1260 3470 0 1 {name=l194 lab=vss}
T {wire estimate} 1270 3480 0 0 0.2 0.2 {}
C {capa.sym} 1680 3440 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 1680 3410 0 1 {name=l195 lab=flag_hi}
C {lab_pin.sym} 1680 3470 0 1 {name=l196 lab=vss}
T {wire estimate} 1690 3480 0 0 0.2 0.2 {}
C {capa.sym} 0 3660 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 0 3630 0 1 {name=l197 lab=us}
C {lab_pin.sym} 0 3690 0 1 {name=l198 lab=vss}
T {wire estimate} 10 3700 0 0 0.2 0.2 {}
C {capa.sym} 420 3660 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 420 3630 0 1 {name=l199 lab=us2}
C {lab_pin.sym} 420 3690 0 1 {name=l200 lab=vss}
T {wire estimate} 430 3700 0 0 0.2 0.2 {}
T {PMOS half of the pin inverter, twice MBN1 for equal edges} 480 40 0 0 0.2 0.2 {}
T {PMOS half of the output inverter, twice MBN2} 1320 40 0 0 0.2 0.2 {}
T {diode of the in_d side, long like MGPS} 1320 260 0 0 0.2 0.2 {}
T {cascode of the in_s side, as MGQD} 1320 480 0 0 0.2 0.2 {}
T {switches the overload pump on with flag_hi, minimum size} 60 700 0 0 0.2 0.2 {}
T {pump mirror diode, the size of MUO} 1740 700 0 0 0.2 0.2 {}
