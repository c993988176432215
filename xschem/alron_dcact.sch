v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
alron_dcact.sch  DC loop actuator, null current and sink gate filters
----------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=vint_i}
C {ipin.sym} -400 -500 0 0 {name=p2 lab=on}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=on_b}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=hi}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=hi_b}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=nb}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=pb}
C {opin.sym} -400 -380 0 0 {name=p8 lab=vhold}
C {opin.sym} -400 -360 0 0 {name=p9 lab=gf_s}
C {opin.sym} -400 -340 0 0 {name=p10 lab=gc_s}
C {opin.sym} -400 -320 0 0 {name=p11 lab=gf_d}
C {iopin.sym} -400 -300 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p13 lab=vss}
T {---- V-to-I and its null replica ----} -100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MV L=2 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vint_i}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at the standing current, so 1/gm stays small against RS} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 0 0 0 {name=RS1 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sv}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=vss}
T {two units in parallel set G} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 0 0 0 {name=RS2 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l8 lab=sv}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {second RS unit in parallel with RS1} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPS L=2 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=pbf}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=xm}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vdd}
T {standing current, folded into the source of MVC} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MVC L=0.15 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=xm}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vss}
T {cascode: passes Ia, the current of MV above the standing current} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPB L=0.5 W=5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=xg}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=vdd}
T {carries Ia; its gate a follower below xp, so xp keeps MVC and MV saturated at 1 mA} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=MSF L=0.15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 440 250 0 1 {name=l25 lab=xg}
C {lab_pin.sym} 440 220 0 1 {name=l26 lab=vss}
T {follower: closes MPB as a diode one Vgs lower} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MSB L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l27 lab=xg}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 860 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l30 lab=vss}
T {follower bias from nb} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=CXP L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1240 220 0 0 {name=l32 lab=xp}
C {lab_pin.sym} 1280 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l34 lab=vss}
T {MOS capacitor: keeps the follower loop stable at 1 mA} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNJ L=16 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l35 lab=xm}
C {lab_pin.sym} 1660 220 0 0 {name=l36 lab=nt}
C {lab_pin.sym} 1700 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l38 lab=vss}
T {takes I0/8 from xm, so MVC and the fine sink carry current at vhold} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MPR L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l40 lab=pbf}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=vhold}
C {lab_pin.sym} 20 440 0 1 {name=l42 lab=vdd}
T {one MPS unit} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 440 0 0 {name=RPB L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 410 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 420 470 0 1 {name=l44 lab=pbf}
C {lab_pin.sym} 400 440 0 0 {name=l45 lab=vss}
T {with CPB keeps the noise of pb out of MPS} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 440 0 0 {name=CPB L=15 W=15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l47 lab=pbf}
C {lab_pin.sym} 860 470 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l49 lab=vdd}
T {MOS capacitor, returned to vdd} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MVR L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l50 lab=vhold}
C {lab_pin.sym} 1240 440 0 0 {name=l51 lab=vhold}
C {lab_pin.sym} 1280 470 0 1 {name=l52 lab=svr}
C {lab_pin.sym} 1280 440 0 1 {name=l53 lab=vss}
T {MV over the MPS units: vhold is vint where Ia is I0/8} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 440 0 0 {name=RSR1 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 410 0 1 {name=l54 lab=svr}
C {lab_pin.sym} 1680 470 0 1 {name=l55 lab=sr1}
C {lab_pin.sym} 1660 440 0 0 {name=l56 lab=vss}
T {RS units in series, as many times RS as MPS has units} 1740 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 660 0 0 {name=RSR2 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l57 lab=sr1}
C {lab_pin.sym} 0 690 0 1 {name=l58 lab=sr2}
C {lab_pin.sym} -20 660 0 0 {name=l59 lab=vss}
T {RS units in series, as many times RS as MPS has units} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 660 0 0 {name=RSR3 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 630 0 1 {name=l60 lab=sr2}
C {lab_pin.sym} 420 690 0 1 {name=l61 lab=sr3}
C {lab_pin.sym} 400 660 0 0 {name=l62 lab=vss}
T {RS units in series, as many times RS as MPS has units} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 660 0 0 {name=RSR4 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 630 0 1 {name=l63 lab=sr3}
C {lab_pin.sym} 840 690 0 1 {name=l64 lab=sr4}
C {lab_pin.sym} 820 660 0 0 {name=l65 lab=vss}
T {RS units in series, as many times RS as MPS has units} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 660 0 0 {name=RSR5 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 630 0 1 {name=l66 lab=sr4}
C {lab_pin.sym} 1260 690 0 1 {name=l67 lab=sr5}
C {lab_pin.sym} 1240 660 0 0 {name=l68 lab=vss}
T {RS units in series, as many times RS as MPS has units} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 660 0 0 {name=RSR6 L=3.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 630 0 1 {name=l69 lab=sr5}
C {lab_pin.sym} 1680 690 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1660 660 0 0 {name=l71 lab=vss}
T {RS units in series, as many times RS as MPS has units} 1740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MPN L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 20 910 0 1 {name=l74 lab=vbd}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=vdd}
T {10 uA from pb} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 880 0 0 {name=MBN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l76 lab=vbd}
C {lab_pin.sym} 400 880 0 0 {name=l77 lab=vbd}
C {lab_pin.sym} 440 910 0 1 {name=l78 lab=bn1}
C {lab_pin.sym} 440 880 0 1 {name=l79 lab=vss}
T {MVC at its largest current density} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MBN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l80 lab=bn1}
C {lab_pin.sym} 820 880 0 0 {name=l81 lab=bn1}
C {lab_pin.sym} 860 910 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l83 lab=vss}
T {room for MV and RS at 1 mA of light} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 880 0 0 {name=RBN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 850 0 1 {name=l84 lab=vbd}
C {lab_pin.sym} 1260 910 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1240 880 0 0 {name=l86 lab=vss}
T {with CBN keeps the bias noise out of MVC} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 880 0 0 {name=CBN L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1660 880 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1700 910 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l90 lab=vss}
T {MOS capacitor} 1740 920 0 0 0.2 0.2 {}
T {---- fine and coarse split ----} -100 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPF L=0.5 W=5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l92 lab=xg}
C {lab_pin.sym} 20 1430 0 1 {name=l93 lab=f}
C {lab_pin.sym} 20 1400 0 1 {name=l94 lab=vdd}
T {Ia to the fine diode} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1400 0 0 {name=MNF L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l95 lab=f}
C {lab_pin.sym} 400 1400 0 0 {name=l96 lab=f}
C {lab_pin.sym} 440 1430 0 1 {name=l97 lab=ffs}
C {lab_pin.sym} 440 1400 0 1 {name=l98 lab=vss}
T {fine diode: one finger of MFS, 1:4} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1400 0 0 {name=RFA L=18.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1370 0 1 {name=l99 lab=ffs}
C {lab_pin.sym} 840 1430 0 1 {name=l100 lab=ffm}
C {lab_pin.sym} 820 1400 0 0 {name=l101 lab=vss}
T {four times RDA} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1400 0 0 {name=RFB L=222.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1370 0 1 {name=l102 lab=ffm}
C {lab_pin.sym} 1260 1430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1240 1400 0 0 {name=l104 lab=vss}
T {four times RDB} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MFB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l105 lab=ffm}
C {lab_pin.sym} 1660 1400 0 0 {name=l106 lab=hi_b}
C {lab_pin.sym} 1700 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1700 1400 0 1 {name=l108 lab=vss}
T {one finger of MDB, on in the low range} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=MPC L=0.5 W=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l110 lab=xg}
C {lab_pin.sym} 20 1650 0 1 {name=l111 lab=c}
C {lab_pin.sym} 20 1620 0 1 {name=l112 lab=vdd}
T {7/8 of the fine copy, so the coarse side never outgrows the total} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1620 0 0 {name=MNT L=16 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l113 lab=c}
C {lab_pin.sym} 400 1620 0 0 {name=l114 lab=nt}
C {lab_pin.sym} 440 1650 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 440 1620 0 1 {name=l116 lab=vss}
T {3/8 I0: the fine sink alone carries up to about 1.7 I0} 480 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1620 0 0 {name=MNC L=0.15 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l117 lab=c}
C {lab_pin.sym} 820 1620 0 0 {name=l118 lab=c}
C {lab_pin.sym} 860 1650 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 860 1620 0 1 {name=l120 lab=vss}
T {coarse diode: one finger of MCS, 1:4} 900 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1620 0 0 {name=MNH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l121 lab=c}
C {lab_pin.sym} 1240 1620 0 0 {name=l122 lab=on_b}
C {lab_pin.sym} 1280 1650 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1280 1620 0 1 {name=l124 lab=vss}
T {coarse off while held} 1320 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1620 0 0 {name=MNX L=0.15 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l125 lab=xs}
C {lab_pin.sym} 1660 1620 0 0 {name=l126 lab=gc_s}
C {lab_pin.sym} 1700 1650 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1700 1620 0 1 {name=l128 lab=vss}
T {one finger of MCS on the filtered coarse gate: takes the coarse share out of the fine path} 1740 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1840 0 0 {name=MNXC L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l129 lab=f}
C {lab_pin.sym} -20 1840 0 0 {name=l130 lab=vbx}
C {lab_pin.sym} 20 1870 0 1 {name=l131 lab=xs}
C {lab_pin.sym} 20 1840 0 1 {name=l132 lab=vss}
T {cascode: MNX sees about the input level, as MCS does} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1840 0 0 {name=MPX L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1810 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 400 1840 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 440 1870 0 1 {name=l135 lab=vbx}
C {lab_pin.sym} 440 1840 0 1 {name=l136 lab=vdd}
T {10 uA from pb} 480 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1840 0 0 {name=MXB2 L=0.15 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1810 0 1 {name=l137 lab=vbx}
C {lab_pin.sym} 820 1840 0 0 {name=l138 lab=vbx}
C {lab_pin.sym} 860 1870 0 1 {name=l139 lab=xb}
C {lab_pin.sym} 860 1840 0 1 {name=l140 lab=vss}
T {two MNXC} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1840 0 0 {name=MXB1 L=0.4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1810 0 1 {name=l141 lab=xb}
C {lab_pin.sym} 1240 1840 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 1280 1870 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1280 1840 0 1 {name=l144 lab=vss}
T {near the input level} 1320 1880 0 0 0.2 0.2 {}
T {---- null current ----} -100 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MOT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l145 lab=ot}
C {lab_pin.sym} -20 2800 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 20 2830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l148 lab=vss}
T {tail, about 2 uA} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2800 0 0 {name=MO1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l149 lab=ol}
C {lab_pin.sym} 400 2800 0 0 {name=l150 lab=ri}
C {lab_pin.sym} 440 2830 0 1 {name=l151 lab=ot}
C {lab_pin.sym} 440 2800 0 1 {name=l152 lab=vss}
T {lvt pair, inputs at 0.73 V} 480 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2800 0 0 {name=MO2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2770 0 1 {name=l153 lab=pr}
C {lab_pin.sym} 820 2800 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 860 2830 0 1 {name=l155 lab=ot}
C {lab_pin.sym} 860 2800 0 1 {name=l156 lab=vss}
T {matches MO1} 900 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2800 0 0 {name=MOL1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1240 2800 0 0 {name=l158 lab=ol}
C {lab_pin.sym} 1280 2830 0 1 {name=l159 lab=ol}
C {lab_pin.sym} 1280 2800 0 1 {name=l160 lab=vdd}
T {mirror load} 1320 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2800 0 0 {name=MOL2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1660 2800 0 0 {name=l162 lab=ol}
C {lab_pin.sym} 1700 2830 0 1 {name=l163 lab=pr}
C {lab_pin.sym} 1700 2800 0 1 {name=l164 lab=vdd}
T {matches MOL1} 1740 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3020 0 0 {name=MPO L=1 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -20 3020 0 0 {name=l166 lab=pr}
C {lab_pin.sym} 20 3050 0 1 {name=l167 lab=ri}
C {lab_pin.sym} 20 3020 0 1 {name=l168 lab=vdd}
T {holds nb across RR1 and RR2: I0 follows the resistor corner} 60 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 3020 0 0 {name=RR1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2990 0 1 {name=l169 lab=ri}
C {lab_pin.sym} 420 3050 0 1 {name=l170 lab=rm}
C {lab_pin.sym} 400 3020 0 0 {name=l171 lab=vss}
T {res_high_po, as Rf} 480 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 3020 0 0 {name=RR2 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 2990 0 1 {name=l172 lab=rm}
C {lab_pin.sym} 840 3050 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 820 3020 0 0 {name=l174 lab=vss}
T {second half of the reference resistor} 900 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 3020 0 0 {name=CPR L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2990 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1240 3020 0 0 {name=l176 lab=pr}
C {lab_pin.sym} 1280 3050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1280 3020 0 1 {name=l178 lab=vdd}
T {MOS capacitor: dominant pole of the reference loop} 1320 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 3020 0 0 {name=MPD0 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2990 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1660 3020 0 0 {name=l180 lab=pr}
C {lab_pin.sym} 1700 3050 0 1 {name=l181 lab=d0}
C {lab_pin.sym} 1700 3020 0 1 {name=l182 lab=vdd}
T {I0/4 in the high range} 1740 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3240 0 0 {name=MPD1 L=1 W=1 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} -20 3240 0 0 {name=l184 lab=pr}
C {lab_pin.sym} 20 3270 0 1 {name=l185 lab=d1}
C {lab_pin.sym} 20 3240 0 1 {name=l186 lab=vdd}
T {added in the low range} 60 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3240 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3210 0 1 {name=l187 lab=d1}
C {lab_pin.sym} 400 3240 0 0 {name=l188 lab=hi}
C {lab_pin.sym} 440 3270 0 1 {name=l189 lab=d0}
C {lab_pin.sym} 440 3240 0 1 {name=l190 lab=vdd}
T {on in the low range} 480 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3240 0 0 {name=MPN0 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3210 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 820 3240 0 0 {name=l192 lab=pr}
C {lab_pin.sym} 860 3270 0 1 {name=l193 lab=ntd}
C {lab_pin.sym} 860 3240 0 1 {name=l194 lab=vdd}
T {as MPD0} 900 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 3240 0 0 {name=MPN1 L=1 W=1 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 3210 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1240 3240 0 0 {name=l196 lab=pr}
C {lab_pin.sym} 1280 3270 0 1 {name=l197 lab=n1}
C {lab_pin.sym} 1280 3240 0 1 {name=l198 lab=vdd}
T {as MPD1} 1320 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3240 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3210 0 1 {name=l199 lab=n1}
C {lab_pin.sym} 1660 3240 0 0 {name=l200 lab=hi}
C {lab_pin.sym} 1700 3270 0 1 {name=l201 lab=ntd}
C {lab_pin.sym} 1700 3240 0 1 {name=l202 lab=vdd}
T {as MSD} 1740 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3460 0 0 {name=MNN L=16 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l203 lab=ntd}
C {lab_pin.sym} -20 3460 0 0 {name=l204 lab=ntd}
C {lab_pin.sym} 20 3490 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 3460 0 1 {name=l206 lab=vss}
T {I0/4 into four units} 60 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 3460 0 0 {name=RNT L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3430 0 1 {name=l207 lab=ntd}
C {lab_pin.sym} 420 3490 0 1 {name=l208 lab=nt}
C {lab_pin.sym} 400 3460 0 0 {name=l209 lab=vss}
T {with CNT keeps the noise of MNN and the reference out of MNJ} 480 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 3460 0 0 {name=CNT L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3430 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 820 3460 0 0 {name=l211 lab=nt}
C {lab_pin.sym} 860 3490 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 860 3460 0 1 {name=l213 lab=vss}
T {MOS capacitor} 900 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 3460 0 0 {name=MND L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 1 {name=l214 lab=d0}
C {lab_pin.sym} 1240 3460 0 0 {name=l215 lab=d0}
C {lab_pin.sym} 1280 3490 0 1 {name=l216 lab=dfs}
C {lab_pin.sym} 1280 3460 0 1 {name=l217 lab=vss}
T {I0 diode: one finger of MFD, 1:4} 1320 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 3460 0 0 {name=RDA0 L=18.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3430 0 1 {name=l218 lab=dfs}
C {lab_pin.sym} 1680 3490 0 1 {name=l219 lab=dfm}
C {lab_pin.sym} 1660 3460 0 0 {name=l220 lab=vss}
T {as RFA} 1740 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3680 0 0 {name=RDB0 L=222.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3650 0 1 {name=l221 lab=dfm}
C {lab_pin.sym} 0 3710 0 1 {name=l222 lab=vss}
C {lab_pin.sym} -20 3680 0 0 {name=l223 lab=vss}
T {as RFB} 60 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3680 0 0 {name=MDB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3650 0 1 {name=l224 lab=dfm}
C {lab_pin.sym} 400 3680 0 0 {name=l225 lab=hi_b}
C {lab_pin.sym} 440 3710 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 440 3680 0 1 {name=l227 lab=vss}
T {as MFB} 480 3720 0 0 0.2 0.2 {}
T {---- gate selection and filters ----} -100 4100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=MF1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l228 lab=gfp}
C {lab_pin.sym} -20 4200 0 0 {name=l229 lab=on}
C {lab_pin.sym} 20 4230 0 1 {name=l230 lab=f}
C {lab_pin.sym} 20 4200 0 1 {name=l231 lab=vss}
T {fine gate from the actuator; lvt, since a standard gate at 0.8 V is weak at ss_cold} 60 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 4200 0 0 {name=MF1P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 4170 0 1 {name=l232 lab=f}
C {lab_pin.sym} 400 4200 0 0 {name=l233 lab=on_b}
C {lab_pin.sym} 440 4230 0 1 {name=l234 lab=gfp}
C {lab_pin.sym} 440 4200 0 1 {name=l235 lab=vdd}
T {PMOS half of the fine-gate switch} 480 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4200 0 0 {name=MF0N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 4170 0 1 {name=l236 lab=gfp}
C {lab_pin.sym} 820 4200 0 0 {name=l237 lab=on_b}
C {lab_pin.sym} 860 4230 0 1 {name=l238 lab=d0}
C {lab_pin.sym} 860 4200 0 1 {name=l239 lab=vss}
T {fine gate at I0 while held} 900 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 4200 0 0 {name=MF0P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 4170 0 1 {name=l240 lab=d0}
C {lab_pin.sym} 1240 4200 0 0 {name=l241 lab=on}
C {lab_pin.sym} 1280 4230 0 1 {name=l242 lab=gfp}
C {lab_pin.sym} 1280 4200 0 1 {name=l243 lab=vdd}
T {PMOS half of the held-gate switch, as MF1P} 1320 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 4200 0 0 {name=RGF L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 4170 0 1 {name=l244 lab=gfp}
C {lab_pin.sym} 1680 4230 0 1 {name=l245 lab=gf_s}
C {lab_pin.sym} 1660 4200 0 0 {name=l246 lab=vss}
T {with CGF and the fine diode} 1740 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4420 0 0 {name=CGF L=7.2 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l247 lab=vss}
C {lab_pin.sym} -20 4420 0 0 {name=l248 lab=gf_s}
C {lab_pin.sym} 20 4450 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 20 4420 0 1 {name=l250 lab=vss}
T {MOS capacitor} 60 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 4420 0 0 {name=RGC L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 4390 0 1 {name=l251 lab=c}
C {lab_pin.sym} 420 4450 0 1 {name=l252 lab=gc_s}
C {lab_pin.sym} 400 4420 0 0 {name=l253 lab=vss}
T {coarse gate filter} 480 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4420 0 0 {name=CGC L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 4390 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 820 4420 0 0 {name=l255 lab=gc_s}
C {lab_pin.sym} 860 4450 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 860 4420 0 1 {name=l257 lab=vss}
T {MOS capacitor} 900 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 4420 0 0 {name=RGD L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 4390 0 1 {name=l258 lab=d0}
C {lab_pin.sym} 1260 4450 0 1 {name=l259 lab=gf_d}
C {lab_pin.sym} 1240 4420 0 0 {name=l260 lab=vss}
T {as RGF} 1320 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 4420 0 0 {name=CGD L=7.2 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 4390 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1660 4420 0 0 {name=l262 lab=gf_d}
C {lab_pin.sym} 1700 4450 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1700 4420 0 1 {name=l264 lab=vss}
T {as CGF} 1740 4460 0 0 0.2 0.2 {}
T {---- wiring ----} -100 5300 0 0 0.3 0.3 {}
C {capa.sym} 0 5400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 5370 0 1 {name=l265 lab=xp}
C {lab_pin.sym} 0 5430 0 1 {name=l266 lab=vss}
T {wire estimate} 10 5440 0 0 0.2 0.2 {}
C {capa.sym} 420 5400 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 420 5370 0 1 {name=l267 lab=xg}
C {lab_pin.sym} 420 5430 0 1 {name=l268 lab=vss}
T {wire estimate} 430 5440 0 0 0.2 0.2 {}
C {capa.sym} 840 5400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 840 5370 0 1 {name=l269 lab=xm}
C {lab_pin.sym} 840 5430 0 1 {name=l270 lab=vss}
T {wire estimate} 850 5440 0 0 0.2 0.2 {}
C {capa.sym} 1260 5400 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1260 5370 0 1 {name=l271 lab=c}
C {lab_pin.sym} 1260 5430 0 1 {name=l272 lab=vss}
T {wire estimate} 1270 5440 0 0 0.2 0.2 {}
C {capa.sym} 1680 5400 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 1680 5370 0 1 {name=l273 lab=f}
C {lab_pin.sym} 1680 5430 0 1 {name=l274 lab=vss}
T {wire estimate} 1690 5440 0 0 0.2 0.2 {}
C {capa.sym} 0 5620 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 0 5590 0 1 {name=l275 lab=d0}
C {lab_pin.sym} 0 5650 0 1 {name=l276 lab=vss}
T {wire estimate} 10 5660 0 0 0.2 0.2 {}
C {capa.sym} 420 5620 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 420 5590 0 1 {name=l277 lab=gfp}
C {lab_pin.sym} 420 5650 0 1 {name=l278 lab=vss}
T {wire estimate} 430 5660 0 0 0.2 0.2 {}
C {capa.sym} 840 5620 0 0 {name=Cw8 m=1 value=3f}
C {lab_pin.sym} 840 5590 0 1 {name=l279 lab=sv}
C {lab_pin.sym} 840 5650 0 1 {name=l280 lab=vss}
T {wire estimate} 850 5660 0 0 0.2 0.2 {}
C {capa.sym} 1260 5620 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 1260 5590 0 1 {name=l281 lab=pbf}
C {lab_pin.sym} 1260 5650 0 1 {name=l282 lab=vss}
T {wire estimate} 1270 5660 0 0 0.2 0.2 {}
C {capa.sym} 1680 5620 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 1680 5590 0 1 {name=l283 lab=vbn}
C {lab_pin.sym} 1680 5650 0 1 {name=l284 lab=vss}
T {wire estimate} 1690 5660 0 0 0.2 0.2 {}
C {capa.sym} 0 5840 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 0 5810 0 1 {name=l285 lab=svr}
C {lab_pin.sym} 0 5870 0 1 {name=l286 lab=vss}
T {wire estimate} 10 5880 0 0 0.2 0.2 {}
C {capa.sym} 420 5840 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 420 5810 0 1 {name=l287 lab=xs}
C {lab_pin.sym} 420 5870 0 1 {name=l288 lab=vss}
T {wire estimate} 430 5880 0 0 0.2 0.2 {}
C {capa.sym} 840 5840 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 840 5810 0 1 {name=l289 lab=vbx}
C {lab_pin.sym} 840 5870 0 1 {name=l290 lab=vss}
T {wire estimate} 850 5880 0 0 0.2 0.2 {}
C {capa.sym} 1260 5840 0 0 {name=Cw14 m=1 value=3f}
C {lab_pin.sym} 1260 5810 0 1 {name=l291 lab=ri}
C {lab_pin.sym} 1260 5870 0 1 {name=l292 lab=vss}
T {wire estimate} 1270 5880 0 0 0.2 0.2 {}
C {capa.sym} 1680 5840 0 0 {name=Cw15 m=1 value=5f}
C {lab_pin.sym} 1680 5810 0 1 {name=l293 lab=pr}
C {lab_pin.sym} 1680 5870 0 1 {name=l294 lab=vss}
T {wire estimate} 1690 5880 0 0 0.2 0.2 {}
C {capa.sym} 0 6060 0 0 {name=Cw16 m=1 value=5f}
C {lab_pin.sym} 0 6030 0 1 {name=l295 lab=nt}
C {lab_pin.sym} 0 6090 0 1 {name=l296 lab=vss}
T {wire estimate} 10 6100 0 0 0.2 0.2 {}
C {capa.sym} 420 6060 0 0 {name=Cw17 m=1 value=2f}
C {lab_pin.sym} 420 6030 0 1 {name=l297 lab=d1}
C {lab_pin.sym} 420 6090 0 1 {name=l298 lab=vss}
T {wire estimate} 430 6100 0 0 0.2 0.2 {}
C {capa.sym} 840 6060 0 0 {name=Cw18 m=1 value=2f}
C {lab_pin.sym} 840 6030 0 1 {name=l299 lab=n1}
C {lab_pin.sym} 840 6090 0 1 {name=l300 lab=vss}
T {wire estimate} 850 6100 0 0 0.2 0.2 {}
