v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
alron_tia_pair.sch  signal TIA, dummy TIA and input replica
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=in_s}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=g_s}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=in_d}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=g_d}
C {opin.sym} -400 -360 0 0 {name=p5 lab=out_s}
C {opin.sym} -400 -340 0 0 {name=p6 lab=out_d}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=pk}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=hi}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=hi_b}
C {ipin.sym} -400 -260 0 0 {name=p10 lab=lo}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=lo_b}
C {ipin.sym} -400 -220 0 0 {name=p12 lab=nb}
C {ipin.sym} -400 -200 0 0 {name=p13 lab=pb}
C {iopin.sym} -400 -180 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p15 lab=vss}
C {alron_tia.sym} 0 0 0 0 {name=xsig}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=in_s}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=g_s}
C {lab_pin.sym} -120 -40 0 0 {name=l3 lab=pk}
C {lab_pin.sym} -120 -20 0 0 {name=l4 lab=hi}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=hi_b}
C {lab_pin.sym} -120 20 0 0 {name=l6 lab=lo}
C {lab_pin.sym} -120 40 0 0 {name=l7 lab=lo_b}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=nb}
C {lab_pin.sym} -120 80 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 120 -80 0 1 {name=l10 lab=out_s}
C {lab_pin.sym} 120 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -40 0 1 {name=l12 lab=vss}
T {signal TIA} -100 150 0 0 0.2 0.2 {}
C {alron_tia.sym} 600 0 0 0 {name=xdum}
C {lab_pin.sym} 480 -80 0 0 {name=l13 lab=in_d}
C {lab_pin.sym} 480 -60 0 0 {name=l14 lab=g_d}
C {lab_pin.sym} 480 -40 0 0 {name=l15 lab=pk}
C {lab_pin.sym} 480 -20 0 0 {name=l16 lab=hi}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=hi_b}
C {lab_pin.sym} 480 20 0 0 {name=l18 lab=lo}
C {lab_pin.sym} 480 40 0 0 {name=l19 lab=lo_b}
C {lab_pin.sym} 480 60 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 480 80 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 720 -80 0 1 {name=l22 lab=out_d}
C {lab_pin.sym} 720 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -40 0 1 {name=l24 lab=vss}
T {dummy TIA, no light} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CREP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l25 lab=in_d}
C {lab_pin.sym} 600 330 0 1 {name=l26 lab=vss}
T {replica: 100 fF photodiode plus 100 fF pad} 660 340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -140 0 0 {name=p16 lab=gf_s}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=gc_s}
C {ipin.sym} -400 -100 0 0 {name=p18 lab=gf_d}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MFS L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_MFS_d lab=in_s}
C {lab_pin.sym} -20 500 0 0 {name=l_MFS_g lab=gf_s}
C {lab_pin.sym} 20 530 0 1 {name=l_MFS_s lab=fs_s}
C {lab_pin.sym} 20 500 0 1 {name=l_MFS_b lab=vss}
T {fine sink: four 0.5 um fingers, one is the actuator's diode; lvt for headroom at 1.7 I0} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MCS L=0.15 W=5.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l_MCS_d lab=in_s}
C {lab_pin.sym} 380 500 0 0 {name=l_MCS_g lab=gc_s}
C {lab_pin.sym} 420 530 0 1 {name=l_MCS_s lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l_MCS_b lab=vss}
T {coarse sink: four fingers, one is the actuator's diode; off in the dark, 1 mA at Vgs 1.37 V at ss_hot} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MFD L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_MFD_d lab=in_d}
C {lab_pin.sym} -20 800 0 0 {name=l_MFD_g lab=gf_d}
C {lab_pin.sym} 20 830 0 1 {name=l_MFD_s lab=fs_d}
C {lab_pin.sym} 20 800 0 1 {name=l_MFD_b lab=vss}
T {dummy fine sink: held at I0, matches MFS} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MCD L=0.15 W=5.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l_MCD_d lab=in_d}
C {lab_pin.sym} 380 800 0 0 {name=l_MCD_g lab=vss}
C {lab_pin.sym} 420 830 0 1 {name=l_MCD_s lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l_MCD_b lab=vss}
T {dummy coarse sink: held off, matches the input capacitance of MCS} 460 840 0 0 0.2 0.2 {}
T {DC loop sinks, one set at each TIA input} -100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 1000 0 0 {name=RDA_s L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 970 0 1 {name=l_RDA_s_p lab=fs_s}
C {lab_pin.sym} -200 1030 0 1 {name=l_RDA_s_m lab=fm_s}
C {lab_pin.sym} -220 1000 0 0 {name=l_RDA_s_b lab=vss}
T {degeneration in both ranges, 0.14 V at the low range's I0} -160 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 1120 0 0 {name=RDB_s L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 1090 0 1 {name=l_RDB_s_p lab=fm_s}
C {lab_pin.sym} -200 1150 0 1 {name=l_RDB_s_m lab=vss}
C {lab_pin.sym} -220 1120 0 0 {name=l_RDB_s_b lab=vss}
T {added in the high range, 61 kOhm in all: 0.37 V at its I0} -160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=MDB_s L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l_MDB_s_d lab=fm_s}
C {lab_pin.sym} 180 1120 0 0 {name=l_MDB_s_g lab=lo}
C {lab_pin.sym} 220 1150 0 1 {name=l_MDB_s_s lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l_MDB_s_b lab=vss}
T {shorts RDB in the low range at its grounded end, four 1 um fingers, about 150 Ohm} 260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 1300 0 0 {name=RDA_d L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 1270 0 1 {name=l_RDA_d_p lab=fs_d}
C {lab_pin.sym} -200 1330 0 1 {name=l_RDA_d_m lab=fm_d}
C {lab_pin.sym} -220 1300 0 0 {name=l_RDA_d_b lab=vss}
T {degeneration in both ranges, 0.14 V at the low range's I0} -160 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 1420 0 0 {name=RDB_d L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 1390 0 1 {name=l_RDB_d_p lab=fm_d}
C {lab_pin.sym} -200 1450 0 1 {name=l_RDB_d_m lab=vss}
C {lab_pin.sym} -220 1420 0 0 {name=l_RDB_d_b lab=vss}
T {added in the high range, 61 kOhm in all: 0.37 V at its I0} -160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MDB_d L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l_MDB_d_d lab=fm_d}
C {lab_pin.sym} 180 1420 0 0 {name=l_MDB_d_g lab=lo}
C {lab_pin.sym} 220 1450 0 1 {name=l_MDB_d_s lab=vss}
C {lab_pin.sym} 220 1420 0 1 {name=l_MDB_d_b lab=vss}
T {shorts RDB in the low range at its grounded end, four 1 um fingers, about 150 Ohm} 260 1460 0 0 0.2 0.2 {}
