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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MV L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vint_i}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at 40 uA, so 1/gm stays small against RS; vint at 0 V leaves the sinks off} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 0 0 0 {name=RS1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sv}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=vss}
T {two units in parallel, 2.5 kOhm, set G near 4 mS} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 0 0 0 {name=RS2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l8 lab=sv}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPS L=0.5 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=xq}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vdd}
T {standing 40 uA, four units} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MPSC L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=xq}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=vcp}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vdd}
T {cascode: xp carries the fine current alone, which must win over this output} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNCP L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vcp}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=vss}
T {5 uA} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=MPCP L=2 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l24 lab=vcp}
C {lab_pin.sym} 440 250 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 440 220 0 1 {name=l26 lab=vdd}
T {cascode bias, one Vov below pb} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MPB L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=xp}
C {lab_pin.sym} 860 250 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 860 220 0 1 {name=l30 lab=vdd}
T {carries Ia alone; standard Vt leaves the cascode its headroom at small Ia} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNJ L=20 W=1.43 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 1240 220 0 0 {name=l32 lab=d0}
C {lab_pin.sym} 1280 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l34 lab=vss}
T {adds I0/14, so the null follows the range} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MPR L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1700 250 0 1 {name=l37 lab=xr}
C {lab_pin.sym} 1700 220 0 1 {name=l38 lab=vdd}
T {one MPS unit} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MPRC L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l39 lab=xr}
C {lab_pin.sym} -20 440 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=vhold}
C {lab_pin.sym} 20 440 0 1 {name=l42 lab=vdd}
T {cascode, so MPR sees the Vds of MPS} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MVR L=2 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l43 lab=vhold}
C {lab_pin.sym} 400 440 0 0 {name=l44 lab=vhold}
C {lab_pin.sym} 440 470 0 1 {name=l45 lab=svr}
C {lab_pin.sym} 440 440 0 1 {name=l46 lab=vss}
T {a quarter of MV: vhold is vint where Ia is zero} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 440 0 0 {name=RSR1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 410 0 1 {name=l47 lab=svr}
C {lab_pin.sym} 840 470 0 1 {name=l48 lab=sr}
C {lab_pin.sym} 820 440 0 0 {name=l49 lab=vss}
T {two RS units in series at a quarter of the current} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 440 0 0 {name=RSR2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 410 0 1 {name=l50 lab=sr}
C {lab_pin.sym} 1260 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1240 440 0 0 {name=l52 lab=vss}
T {second of the two RSR units} 1320 480 0 0 0.2 0.2 {}
T {---- null current ----} -100 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 860 0 0 {name=MPI0 L=0.5 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 20 890 0 1 {name=l55 lab=d0}
C {lab_pin.sym} 20 860 0 1 {name=l56 lab=vdd}
T {6.9 uA at tt, high range} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 860 0 0 {name=MPI1 L=0.5 W=1.3 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 400 860 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 440 890 0 1 {name=l59 lab=i1}
C {lab_pin.sym} 440 860 0 1 {name=l60 lab=vdd}
T {three more units, low range} 480 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 860 0 0 {name=MSI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l61 lab=i1}
C {lab_pin.sym} 820 860 0 0 {name=l62 lab=hi}
C {lab_pin.sym} 860 890 0 1 {name=l63 lab=d0}
C {lab_pin.sym} 860 860 0 1 {name=l64 lab=vdd}
T {on in the low range: I0 Rf stays constant} 900 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 860 0 0 {name=MD0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l65 lab=d0}
C {lab_pin.sym} 1240 860 0 0 {name=l66 lab=d0}
C {lab_pin.sym} 1280 890 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1280 860 0 1 {name=l68 lab=vss}
T {I0 diode, the size of MFS} 1320 900 0 0 0.2 0.2 {}
T {---- fine and coarse split ----} -100 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPC L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 20 1310 0 1 {name=l71 lab=c}
C {lab_pin.sym} 20 1280 0 1 {name=l72 lab=vdd}
T {copy to the coarse side} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=MNT L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l73 lab=c}
C {lab_pin.sym} 400 1280 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 440 1310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 440 1280 0 1 {name=l76 lab=vss}
T {about 2.8 uA: the fine sink stops near 40 uA} 480 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l77 lab=c}
C {lab_pin.sym} 820 1280 0 0 {name=l78 lab=c}
C {lab_pin.sym} 860 1310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 860 1280 0 1 {name=l80 lab=vss}
T {coarse diode, 1:14 to MCS} 900 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=MNH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l81 lab=c}
C {lab_pin.sym} 1240 1280 0 0 {name=l82 lab=on_b}
C {lab_pin.sym} 1280 1310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1280 1280 0 1 {name=l84 lab=vss}
T {coarse off while held} 1320 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=MPF L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l86 lab=xp}
C {lab_pin.sym} 1700 1310 0 1 {name=l87 lab=f}
C {lab_pin.sym} 1700 1280 0 1 {name=l88 lab=vdd}
T {copy to the fine side} 1740 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l89 lab=f}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=c}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vss}
T {removes the coarse share} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=MNF L=20 W=1.43 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l93 lab=f}
C {lab_pin.sym} 400 1500 0 0 {name=l94 lab=f}
C {lab_pin.sym} 440 1530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 440 1500 0 1 {name=l96 lab=vss}
T {fine diode, 1:14 to MFS} 480 1540 0 0 0.2 0.2 {}
T {---- gate selection and filters ----} -100 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MF1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l97 lab=gfp}
C {lab_pin.sym} -20 1920 0 0 {name=l98 lab=on}
C {lab_pin.sym} 20 1950 0 1 {name=l99 lab=f}
C {lab_pin.sym} 20 1920 0 1 {name=l100 lab=vss}
T {fine gate from the actuator; lvt, since a standard gate at 0.8 V is weak at ss_cold} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1920 0 0 {name=MF1P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l101 lab=f}
C {lab_pin.sym} 400 1920 0 0 {name=l102 lab=on_b}
C {lab_pin.sym} 440 1950 0 1 {name=l103 lab=gfp}
C {lab_pin.sym} 440 1920 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1920 0 0 {name=MF0N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l105 lab=gfp}
C {lab_pin.sym} 820 1920 0 0 {name=l106 lab=on_b}
C {lab_pin.sym} 860 1950 0 1 {name=l107 lab=d0}
C {lab_pin.sym} 860 1920 0 1 {name=l108 lab=vss}
T {fine gate at I0 while held} 900 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1920 0 0 {name=MF0P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l109 lab=d0}
C {lab_pin.sym} 1240 1920 0 0 {name=l110 lab=on}
C {lab_pin.sym} 1280 1950 0 1 {name=l111 lab=gfp}
C {lab_pin.sym} 1280 1920 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1920 0 0 {name=RGF L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1890 0 1 {name=l113 lab=gfp}
C {lab_pin.sym} 1680 1950 0 1 {name=l114 lab=gf_s}
C {lab_pin.sym} 1660 1920 0 0 {name=l115 lab=vss}
T {110 kOhm with 1.9 pF: 0.75 MHz} 1740 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2140 0 0 {name=CGF L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l116 lab=vss}
C {lab_pin.sym} -20 2140 0 0 {name=l117 lab=gf_s}
C {lab_pin.sym} 20 2170 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l119 lab=vss}
T {MOS capacitor} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2140 0 0 {name=RGC L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 2110 0 1 {name=l120 lab=c}
C {lab_pin.sym} 420 2170 0 1 {name=l121 lab=gc_s}
C {lab_pin.sym} 400 2140 0 0 {name=l122 lab=vss}
T {as RGF} 480 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2140 0 0 {name=CGC L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 820 2140 0 0 {name=l124 lab=gc_s}
C {lab_pin.sym} 860 2170 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 860 2140 0 1 {name=l126 lab=vss}
T {as CGF} 900 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2140 0 0 {name=RGD L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2110 0 1 {name=l127 lab=d0}
C {lab_pin.sym} 1260 2170 0 1 {name=l128 lab=gf_d}
C {lab_pin.sym} 1240 2140 0 0 {name=l129 lab=vss}
T {as RGF} 1320 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2140 0 0 {name=CGD L=16 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2110 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1660 2140 0 0 {name=l131 lab=gf_d}
C {lab_pin.sym} 1700 2170 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1700 2140 0 1 {name=l133 lab=vss}
T {as CGF} 1740 2180 0 0 0.2 0.2 {}
T {---- wiring ----} -100 2460 0 0 0.3 0.3 {}
C {capa.sym} 0 2560 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2530 0 1 {name=l134 lab=xp}
C {lab_pin.sym} 0 2590 0 1 {name=l135 lab=vss}
T {wire estimate} 10 2600 0 0 0.2 0.2 {}
C {capa.sym} 420 2560 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 420 2530 0 1 {name=l136 lab=c}
C {lab_pin.sym} 420 2590 0 1 {name=l137 lab=vss}
T {wire estimate} 430 2600 0 0 0.2 0.2 {}
C {capa.sym} 840 2560 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 840 2530 0 1 {name=l138 lab=f}
C {lab_pin.sym} 840 2590 0 1 {name=l139 lab=vss}
T {wire estimate} 850 2600 0 0 0.2 0.2 {}
C {capa.sym} 1260 2560 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1260 2530 0 1 {name=l140 lab=d0}
C {lab_pin.sym} 1260 2590 0 1 {name=l141 lab=vss}
T {wire estimate} 1270 2600 0 0 0.2 0.2 {}
C {capa.sym} 1680 2560 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 1680 2530 0 1 {name=l142 lab=gfp}
C {lab_pin.sym} 1680 2590 0 1 {name=l143 lab=vss}
T {wire estimate} 1690 2600 0 0 0.2 0.2 {}
C {capa.sym} 0 2780 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 0 2750 0 1 {name=l144 lab=sv}
C {lab_pin.sym} 0 2810 0 1 {name=l145 lab=vss}
T {wire estimate} 10 2820 0 0 0.2 0.2 {}
C {capa.sym} 420 2780 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 420 2750 0 1 {name=l146 lab=xq}
C {lab_pin.sym} 420 2810 0 1 {name=l147 lab=vss}
T {wire estimate} 430 2820 0 0 0.2 0.2 {}
C {capa.sym} 840 2780 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 840 2750 0 1 {name=l148 lab=vcp}
C {lab_pin.sym} 840 2810 0 1 {name=l149 lab=vss}
T {wire estimate} 850 2820 0 0 0.2 0.2 {}
C {capa.sym} 1260 2780 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 1260 2750 0 1 {name=l150 lab=xr}
C {lab_pin.sym} 1260 2810 0 1 {name=l151 lab=vss}
T {wire estimate} 1270 2820 0 0 0.2 0.2 {}
C {capa.sym} 1680 2780 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 1680 2750 0 1 {name=l152 lab=svr}
C {lab_pin.sym} 1680 2810 0 1 {name=l153 lab=vss}
T {wire estimate} 1690 2820 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 0 2970 0 1 {name=l154 lab=sr}
C {lab_pin.sym} 0 3030 0 1 {name=l155 lab=vss}
T {wire estimate} 10 3040 0 0 0.2 0.2 {}
C {capa.sym} 420 3000 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 420 2970 0 1 {name=l156 lab=i1}
C {lab_pin.sym} 420 3030 0 1 {name=l157 lab=vss}
T {wire estimate} 430 3040 0 0 0.2 0.2 {}
T {second RS unit in parallel with RS1} 900 40 0 0 0.2 0.2 {}
T {PMOS half of the fine-gate switch, lvt at L 0.35 for the 0.8 V gate at ss_cold} 480 1960 0 0 0.2 0.2 {}
T {PMOS half of the held-gate switch, as MF1P} 1320 1960 0 0 0.2 0.2 {}
