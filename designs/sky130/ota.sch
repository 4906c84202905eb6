v {xschem version=3.4.7 file_version=1.2
* ota, written by zantrim write from designs/sky130/ota.sizes.tcl
}
G {}
K {}
V {}
S {}
E {}
T {bias} 140 -20 0 0 0.6 0.6 {}
T {first stage} 1280 -20 0 0 0.6 0.6 {}
T {second stage and compensation} 2080 -20 0 0 0.6 0.6 {}
T {common-mode loop} 140 680 0 0 0.6 0.6 {}
T {trim DAC} 1620 680 0 0 0.6 0.6 {}
T {cal} 3440 680 0 0 0.6 0.6 {}
T {pins} -200 -20 0 0 0.6 0.6 {}
C {ipin.sym} -100 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 140 0 0 {name=p2 lab=inn}
C {opin.sym} -100 180 0 0 {name=p3 lab=outp}
C {opin.sym} -100 220 0 0 {name=p4 lab=outn}
C {iopin.sym} -100 260 0 0 {name=p5 lab=senp}
C {iopin.sym} -100 300 0 0 {name=p6 lab=senn}
C {ipin.sym} -100 340 0 0 {name=p7 lab=vcm}
C {iopin.sym} -100 380 0 0 {name=p8 lab=ibias}
C {ipin.sym} -100 420 0 0 {name=p9 lab=trim[4]}
C {ipin.sym} -100 460 0 0 {name=p10 lab=trim[3]}
C {ipin.sym} -100 500 0 0 {name=p11 lab=trim[2]}
C {ipin.sym} -100 540 0 0 {name=p12 lab=trim[1]}
C {ipin.sym} -100 580 0 0 {name=p13 lab=trim[0]}
C {ipin.sym} -100 620 0 0 {name=p14 lab=cal}
C {iopin.sym} -100 660 0 0 {name=p15 lab=vdd}
C {iopin.sym} -100 700 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MB1 W=20 L=2 nf=10 mult=1}
N 280 250 280 230 {lab=ibias}
C {lab_pin.sym} 280 230 0 1 {name=l1 lab=ibias}
N 240 280 210 280 {lab=ibias}
C {lab_pin.sym} 210 280 0 0 {name=l2 lab=ibias}
N 280 310 280 330 {lab=vss}
C {lab_pin.sym} 280 330 0 1 {name=l3 lab=vss}
N 280 280 380 280 {lab=vss}
C {lab_pin.sym} 380 280 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MB2 W=20 L=2 nf=10 mult=1}
N 620 250 620 230 {lab=pb}
C {lab_pin.sym} 620 230 0 1 {name=l5 lab=pb}
N 580 280 550 280 {lab=ibias}
C {lab_pin.sym} 550 280 0 0 {name=l6 lab=ibias}
N 620 310 620 330 {lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l7 lab=vss}
N 620 280 720 280 {lab=vss}
C {lab_pin.sym} 720 280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MB3 W=8 L=0.5 nf=4 mult=1}
N 280 130 280 150 {lab=pb}
C {lab_pin.sym} 280 150 0 1 {name=l9 lab=pb}
N 240 100 210 100 {lab=pb}
C {lab_pin.sym} 210 100 0 0 {name=l10 lab=pb}
N 280 70 280 50 {lab=vdd}
C {lab_pin.sym} 280 50 0 1 {name=l11 lab=vdd}
N 280 100 380 100 {lab=vdd}
C {lab_pin.sym} 380 100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 280 0 0 {name=MB4 W=2 L=2 nf=1 mult=1}
N 960 250 960 230 {lab=pdac}
C {lab_pin.sym} 960 230 0 1 {name=l13 lab=pdac}
N 920 280 890 280 {lab=ibias}
C {lab_pin.sym} 890 280 0 0 {name=l14 lab=ibias}
N 960 310 960 330 {lab=vss}
C {lab_pin.sym} 960 330 0 1 {name=l15 lab=vss}
N 960 280 1060 280 {lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MDR W=30 L=4 nf=15 mult=1}
N 620 130 620 150 {lab=pdac}
C {lab_pin.sym} 620 150 0 1 {name=l17 lab=pdac}
N 580 100 550 100 {lab=pdac}
C {lab_pin.sym} 550 100 0 0 {name=l18 lab=pdac}
N 620 70 620 50 {lab=vdd}
C {lab_pin.sym} 620 50 0 1 {name=l19 lab=vdd}
N 620 100 720 100 {lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M5 W=42 L=0.5 nf=21 mult=1}
N 1420 130 1420 150 {lab=tail}
C {lab_pin.sym} 1420 150 0 1 {name=l21 lab=tail}
N 1380 100 1350 100 {lab=pb}
C {lab_pin.sym} 1350 100 0 0 {name=l22 lab=pb}
N 1420 70 1420 50 {lab=vdd}
C {lab_pin.sym} 1420 50 0 1 {name=l23 lab=vdd}
N 1420 100 1520 100 {lab=vdd}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 280 0 0 {name=M1 W=184 L=0.5 nf=92 mult=1}
N 1420 310 1420 330 {lab=n1p}
C {lab_pin.sym} 1420 330 0 1 {name=l25 lab=n1p}
N 1380 280 1350 280 {lab=inp}
C {lab_pin.sym} 1350 280 0 0 {name=l26 lab=inp}
N 1420 250 1420 230 {lab=tail}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=tail}
N 1420 280 1520 280 {lab=tail}
C {lab_pin.sym} 1520 280 0 1 {name=l28 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1740 280 0 0 {name=M2 W=184 L=0.5 nf=92 mult=1}
N 1760 310 1760 330 {lab=n1n}
C {lab_pin.sym} 1760 330 0 1 {name=l29 lab=n1n}
N 1720 280 1690 280 {lab=inn}
C {lab_pin.sym} 1690 280 0 0 {name=l30 lab=inn}
N 1760 250 1760 230 {lab=tail}
C {lab_pin.sym} 1760 230 0 1 {name=l31 lab=tail}
N 1760 280 1860 280 {lab=tail}
C {lab_pin.sym} 1860 280 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=M3 W=12 L=10 nf=6 mult=1}
N 1420 430 1420 410 {lab=n1p}
C {lab_pin.sym} 1420 410 0 1 {name=l33 lab=n1p}
N 1380 460 1350 460 {lab=cmc}
C {lab_pin.sym} 1350 460 0 0 {name=l34 lab=cmc}
N 1420 490 1420 510 {lab=vss}
C {lab_pin.sym} 1420 510 0 1 {name=l35 lab=vss}
N 1420 460 1520 460 {lab=vss}
C {lab_pin.sym} 1520 460 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 460 0 0 {name=M4 W=12 L=10 nf=6 mult=1}
N 1760 430 1760 410 {lab=n1n}
C {lab_pin.sym} 1760 410 0 1 {name=l37 lab=n1n}
N 1720 460 1690 460 {lab=cmc}
C {lab_pin.sym} 1690 460 0 0 {name=l38 lab=cmc}
N 1760 490 1760 510 {lab=vss}
C {lab_pin.sym} 1760 510 0 1 {name=l39 lab=vss}
N 1760 460 1860 460 {lab=vss}
C {lab_pin.sym} 1860 460 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 460 0 0 {name=M6 W=16 L=0.5 nf=8 mult=1}
N 2220 430 2220 410 {lab=outp}
C {lab_pin.sym} 2220 410 0 1 {name=l41 lab=outp}
N 2180 460 2150 460 {lab=n1p}
C {lab_pin.sym} 2150 460 0 0 {name=l42 lab=n1p}
N 2220 490 2220 510 {lab=vss}
C {lab_pin.sym} 2220 510 0 1 {name=l43 lab=vss}
N 2220 460 2320 460 {lab=vss}
C {lab_pin.sym} 2320 460 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 460 0 0 {name=M6B W=16 L=0.5 nf=8 mult=1}
N 2560 430 2560 410 {lab=outn}
C {lab_pin.sym} 2560 410 0 1 {name=l45 lab=outn}
N 2520 460 2490 460 {lab=n1n}
C {lab_pin.sym} 2490 460 0 0 {name=l46 lab=n1n}
N 2560 490 2560 510 {lab=vss}
C {lab_pin.sym} 2560 510 0 1 {name=l47 lab=vss}
N 2560 460 2660 460 {lab=vss}
C {lab_pin.sym} 2660 460 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M7 W=64 L=0.5 nf=32 mult=1}
N 2220 130 2220 150 {lab=outp}
C {lab_pin.sym} 2220 150 0 1 {name=l49 lab=outp}
N 2180 100 2150 100 {lab=pb}
C {lab_pin.sym} 2150 100 0 0 {name=l50 lab=pb}
N 2220 70 2220 50 {lab=vdd}
C {lab_pin.sym} 2220 50 0 1 {name=l51 lab=vdd}
N 2220 100 2320 100 {lab=vdd}
C {lab_pin.sym} 2320 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2540 100 0 0 {name=M7B W=64 L=0.5 nf=32 mult=1}
N 2560 130 2560 150 {lab=outn}
C {lab_pin.sym} 2560 150 0 1 {name=l53 lab=outn}
N 2520 100 2490 100 {lab=pb}
C {lab_pin.sym} 2490 100 0 0 {name=l54 lab=pb}
N 2560 70 2560 50 {lab=vdd}
C {lab_pin.sym} 2560 50 0 1 {name=l55 lab=vdd}
N 2560 100 2660 100 {lab=vdd}
C {lab_pin.sym} 2660 100 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 280 0 0 {name=CC1 W=25.735 L=25.735 MF=1}
N 2880 250 2880 230 {lab=zp}
C {lab_pin.sym} 2880 230 0 1 {name=l57 lab=zp}
N 2880 310 2880 330 {lab=outp}
C {lab_pin.sym} 2880 330 0 1 {name=l58 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 280 0 0 {name=CC2 W=25.735 L=25.735 MF=1}
N 3220 250 3220 230 {lab=zn}
C {lab_pin.sym} 3220 230 0 1 {name=l59 lab=zn}
N 3220 310 3220 330 {lab=outn}
C {lab_pin.sym} 3220 330 0 1 {name=l60 lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 280 0 0 {name=RZ1 L=2.06 mult=1}
N 2200 310 2200 330 {lab=zp}
C {lab_pin.sym} 2200 330 0 1 {name=l61 lab=zp}
N 2200 250 2200 230 {lab=n1p}
C {lab_pin.sym} 2200 230 0 1 {name=l62 lab=n1p}
N 2180 280 2150 280 {lab=vss}
C {lab_pin.sym} 2150 280 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 280 0 0 {name=RZ2 L=2.06 mult=1}
N 2540 310 2540 330 {lab=zn}
C {lab_pin.sym} 2540 330 0 1 {name=l64 lab=zn}
N 2540 250 2540 230 {lab=n1n}
C {lab_pin.sym} 2540 230 0 1 {name=l65 lab=n1n}
N 2520 280 2490 280 {lab=vss}
C {lab_pin.sym} 2490 280 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1340 0 0 {name=RCM1 L=54.26 mult=1}
N 260 1370 260 1390 {lab=senp}
C {lab_pin.sym} 260 1390 0 1 {name=l67 lab=senp}
N 260 1310 260 1290 {lab=cms}
C {lab_pin.sym} 260 1290 0 1 {name=l68 lab=cms}
N 240 1340 210 1340 {lab=vss}
C {lab_pin.sym} 210 1340 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1340 0 0 {name=RCM2 L=54.26 mult=1}
N 600 1370 600 1390 {lab=senn}
C {lab_pin.sym} 600 1390 0 1 {name=l70 lab=senn}
N 600 1310 600 1290 {lab=cms}
C {lab_pin.sym} 600 1290 0 1 {name=l71 lab=cms}
N 580 1340 550 1340 {lab=vss}
C {lab_pin.sym} 550 1340 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1340 0 0 {name=CCM1 W=14.515 L=14.515 MF=1}
N 940 1310 940 1290 {lab=cms}
C {lab_pin.sym} 940 1290 0 1 {name=l73 lab=cms}
N 940 1370 940 1390 {lab=senp}
C {lab_pin.sym} 940 1390 0 1 {name=l74 lab=senp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1340 0 0 {name=CCM2 W=14.515 L=14.515 MF=1}
N 1280 1310 1280 1290 {lab=cms}
C {lab_pin.sym} 1280 1290 0 1 {name=l75 lab=cms}
N 1280 1370 1280 1390 {lab=senn}
C {lab_pin.sym} 1280 1390 0 1 {name=l76 lab=senn}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MET1 W=22 L=0.5 nf=11 mult=1}
N 280 830 280 850 {lab=et1}
C {lab_pin.sym} 280 850 0 1 {name=l77 lab=et1}
N 240 800 210 800 {lab=pb}
C {lab_pin.sym} 210 800 0 0 {name=l78 lab=pb}
N 280 770 280 750 {lab=vdd}
C {lab_pin.sym} 280 750 0 1 {name=l79 lab=vdd}
N 280 800 380 800 {lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=MET2 W=22 L=0.5 nf=11 mult=1}
N 1300 830 1300 850 {lab=et2}
C {lab_pin.sym} 1300 850 0 1 {name=l81 lab=et2}
N 1260 800 1230 800 {lab=pb}
C {lab_pin.sym} 1230 800 0 0 {name=l82 lab=pb}
N 1300 770 1300 750 {lab=vdd}
C {lab_pin.sym} 1300 750 0 1 {name=l83 lab=vdd}
N 1300 800 1400 800 {lab=vdd}
C {lab_pin.sym} 1400 800 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 980 0 0 {name=RDEG L=42.45 mult=1}
N 600 1010 600 1030 {lab=et1}
C {lab_pin.sym} 600 1030 0 1 {name=l85 lab=et1}
N 600 950 600 930 {lab=et2}
C {lab_pin.sym} 600 930 0 1 {name=l86 lab=et2}
N 580 980 550 980 {lab=vss}
C {lab_pin.sym} 550 980 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MCR1 W=4 L=4 nf=2 mult=1}
N 620 830 620 850 {lab=et1}
C {lab_pin.sym} 620 850 0 1 {name=l88 lab=et1}
N 580 800 550 800 {lab=pdac}
C {lab_pin.sym} 550 800 0 0 {name=l89 lab=pdac}
N 620 770 620 750 {lab=vdd}
C {lab_pin.sym} 620 750 0 1 {name=l90 lab=vdd}
N 620 800 720 800 {lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 800 0 0 {name=MCR2 W=4 L=4 nf=2 mult=1}
N 960 830 960 850 {lab=et2}
C {lab_pin.sym} 960 850 0 1 {name=l92 lab=et2}
N 920 800 890 800 {lab=pdac}
C {lab_pin.sym} 890 800 0 0 {name=l93 lab=pdac}
N 960 770 960 750 {lab=vdd}
C {lab_pin.sym} 960 750 0 1 {name=l94 lab=vdd}
N 960 800 1060 800 {lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 980 0 0 {name=ME1 W=84 L=0.5 nf=42 mult=1}
N 280 1010 280 1030 {lab=cmc}
C {lab_pin.sym} 280 1030 0 1 {name=l96 lab=cmc}
N 240 980 210 980 {lab=cms}
C {lab_pin.sym} 210 980 0 0 {name=l97 lab=cms}
N 280 950 280 930 {lab=et1}
C {lab_pin.sym} 280 930 0 1 {name=l98 lab=et1}
N 280 980 380 980 {lab=et1}
C {lab_pin.sym} 380 980 0 1 {name=l99 lab=et1}
C {sky130_fd_pr/pfet_01v8.sym} 940 980 0 0 {name=ME2 W=84 L=0.5 nf=42 mult=1}
N 960 1010 960 1030 {lab=cmr}
C {lab_pin.sym} 960 1030 0 1 {name=l100 lab=cmr}
N 920 980 890 980 {lab=vcm}
C {lab_pin.sym} 890 980 0 0 {name=l101 lab=vcm}
N 960 950 960 930 {lab=et2}
C {lab_pin.sym} 960 930 0 1 {name=l102 lab=et2}
N 960 980 1060 980 {lab=et2}
C {lab_pin.sym} 1060 980 0 1 {name=l103 lab=et2}
C {sky130_fd_pr/nfet_01v8.sym} 260 1160 0 0 {name=MD1 W=12 L=10 nf=6 mult=1}
N 280 1130 280 1110 {lab=cmc}
C {lab_pin.sym} 280 1110 0 1 {name=l104 lab=cmc}
N 240 1160 210 1160 {lab=cmc}
C {lab_pin.sym} 210 1160 0 0 {name=l105 lab=cmc}
N 280 1190 280 1210 {lab=vss}
C {lab_pin.sym} 280 1210 0 1 {name=l106 lab=vss}
N 280 1160 380 1160 {lab=vss}
C {lab_pin.sym} 380 1160 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MD2 W=12 L=10 nf=6 mult=1}
N 620 1130 620 1110 {lab=cmr}
C {lab_pin.sym} 620 1110 0 1 {name=l108 lab=cmr}
N 580 1160 550 1160 {lab=cmr}
C {lab_pin.sym} 550 1160 0 0 {name=l109 lab=cmr}
N 620 1190 620 1210 {lab=vss}
C {lab_pin.sym} 620 1210 0 1 {name=l110 lab=vss}
N 620 1160 720 1160 {lab=vss}
C {lab_pin.sym} 720 1160 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3560 980 0 0 {name=MCN W=2 L=0.15 nf=1 mult=1}
N 3580 950 3580 930 {lab=inp}
C {lab_pin.sym} 3580 930 0 1 {name=l112 lab=inp}
N 3540 980 3510 980 {lab=cal}
C {lab_pin.sym} 3510 980 0 0 {name=l113 lab=cal}
N 3580 1010 3580 1030 {lab=inn}
C {lab_pin.sym} 3580 1030 0 1 {name=l114 lab=inn}
N 3580 980 3680 980 {lab=vss}
C {lab_pin.sym} 3680 980 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 800 0 0 {name=MCP W=2 L=0.15 nf=1 mult=1}
N 3580 830 3580 850 {lab=inp}
C {lab_pin.sym} 3580 850 0 1 {name=l116 lab=inp}
N 3540 800 3510 800 {lab=calb}
C {lab_pin.sym} 3510 800 0 0 {name=l117 lab=calb}
N 3580 770 3580 750 {lab=inn}
C {lab_pin.sym} 3580 750 0 1 {name=l118 lab=inn}
N 3580 800 3680 800 {lab=vdd}
C {lab_pin.sym} 3680 800 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 800 0 0 {name=MCIP W=2 L=0.15 nf=1 mult=1}
N 3920 830 3920 850 {lab=calb}
C {lab_pin.sym} 3920 850 0 1 {name=l120 lab=calb}
N 3880 800 3850 800 {lab=cal}
C {lab_pin.sym} 3850 800 0 0 {name=l121 lab=cal}
N 3920 770 3920 750 {lab=vdd}
C {lab_pin.sym} 3920 750 0 1 {name=l122 lab=vdd}
N 3920 800 4020 800 {lab=vdd}
C {lab_pin.sym} 4020 800 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 980 0 0 {name=MCIN W=2 L=0.15 nf=1 mult=1}
N 3920 950 3920 930 {lab=calb}
C {lab_pin.sym} 3920 930 0 1 {name=l124 lab=calb}
N 3880 980 3850 980 {lab=cal}
C {lab_pin.sym} 3850 980 0 0 {name=l125 lab=cal}
N 3920 1010 3920 1030 {lab=vss}
C {lab_pin.sym} 3920 1030 0 1 {name=l126 lab=vss}
N 3920 980 4020 980 {lab=vss}
C {lab_pin.sym} 4020 980 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 800 0 0 {name=MU0 W=2 L=4 nf=1 mult=1}
N 3120 830 3120 850 {lab=d0}
C {lab_pin.sym} 3120 850 0 1 {name=l128 lab=d0}
N 3080 800 3050 800 {lab=pdac}
C {lab_pin.sym} 3050 800 0 0 {name=l129 lab=pdac}
N 3120 770 3120 750 {lab=vdd}
C {lab_pin.sym} 3120 750 0 1 {name=l130 lab=vdd}
N 3120 800 3220 800 {lab=vdd}
C {lab_pin.sym} 3220 800 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 980 0 0 {name=MSP0 W=4 L=0.15 nf=2 mult=1}
N 3120 950 3120 930 {lab=d0}
C {lab_pin.sym} 3120 930 0 1 {name=l132 lab=d0}
N 3080 980 3050 980 {lab=trim[0]}
C {lab_pin.sym} 3050 980 0 0 {name=l133 lab=trim[0]}
N 3120 1010 3120 1030 {lab=n1p}
C {lab_pin.sym} 3120 1030 0 1 {name=l134 lab=n1p}
N 3120 980 3220 980 {lab=vss}
C {lab_pin.sym} 3220 980 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1160 0 0 {name=MSN0 W=4 L=0.15 nf=2 mult=1}
N 3120 1130 3120 1110 {lab=d0}
C {lab_pin.sym} 3120 1110 0 1 {name=l136 lab=d0}
N 3080 1160 3050 1160 {lab=tb0}
C {lab_pin.sym} 3050 1160 0 0 {name=l137 lab=tb0}
N 3120 1190 3120 1210 {lab=n1n}
C {lab_pin.sym} 3120 1210 0 1 {name=l138 lab=n1n}
N 3120 1160 3220 1160 {lab=vss}
C {lab_pin.sym} 3220 1160 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1340 0 0 {name=MIP0 W=2 L=0.15 nf=1 mult=1}
N 3120 1370 3120 1390 {lab=tb0}
C {lab_pin.sym} 3120 1390 0 1 {name=l140 lab=tb0}
N 3080 1340 3050 1340 {lab=trim[0]}
C {lab_pin.sym} 3050 1340 0 0 {name=l141 lab=trim[0]}
N 3120 1310 3120 1290 {lab=vdd}
C {lab_pin.sym} 3120 1290 0 1 {name=l142 lab=vdd}
N 3120 1340 3220 1340 {lab=vdd}
C {lab_pin.sym} 3220 1340 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1520 0 0 {name=MIN0 W=2 L=0.15 nf=1 mult=1}
N 3120 1490 3120 1470 {lab=tb0}
C {lab_pin.sym} 3120 1470 0 1 {name=l144 lab=tb0}
N 3080 1520 3050 1520 {lab=trim[0]}
C {lab_pin.sym} 3050 1520 0 0 {name=l145 lab=trim[0]}
N 3120 1550 3120 1570 {lab=vss}
C {lab_pin.sym} 3120 1570 0 1 {name=l146 lab=vss}
N 3120 1520 3220 1520 {lab=vss}
C {lab_pin.sym} 3220 1520 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2760 800 0 0 {name=MU1 W=4 L=4 nf=2 mult=1}
N 2780 830 2780 850 {lab=d1}
C {lab_pin.sym} 2780 850 0 1 {name=l148 lab=d1}
N 2740 800 2710 800 {lab=pdac}
C {lab_pin.sym} 2710 800 0 0 {name=l149 lab=pdac}
N 2780 770 2780 750 {lab=vdd}
C {lab_pin.sym} 2780 750 0 1 {name=l150 lab=vdd}
N 2780 800 2880 800 {lab=vdd}
C {lab_pin.sym} 2880 800 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 980 0 0 {name=MSP1 W=4 L=0.15 nf=2 mult=1}
N 2780 950 2780 930 {lab=d1}
C {lab_pin.sym} 2780 930 0 1 {name=l152 lab=d1}
N 2740 980 2710 980 {lab=trim[1]}
C {lab_pin.sym} 2710 980 0 0 {name=l153 lab=trim[1]}
N 2780 1010 2780 1030 {lab=n1p}
C {lab_pin.sym} 2780 1030 0 1 {name=l154 lab=n1p}
N 2780 980 2880 980 {lab=vss}
C {lab_pin.sym} 2880 980 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1160 0 0 {name=MSN1 W=4 L=0.15 nf=2 mult=1}
N 2780 1130 2780 1110 {lab=d1}
C {lab_pin.sym} 2780 1110 0 1 {name=l156 lab=d1}
N 2740 1160 2710 1160 {lab=tb1}
C {lab_pin.sym} 2710 1160 0 0 {name=l157 lab=tb1}
N 2780 1190 2780 1210 {lab=n1n}
C {lab_pin.sym} 2780 1210 0 1 {name=l158 lab=n1n}
N 2780 1160 2880 1160 {lab=vss}
C {lab_pin.sym} 2880 1160 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1340 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1}
N 2780 1370 2780 1390 {lab=tb1}
C {lab_pin.sym} 2780 1390 0 1 {name=l160 lab=tb1}
N 2740 1340 2710 1340 {lab=trim[1]}
C {lab_pin.sym} 2710 1340 0 0 {name=l161 lab=trim[1]}
N 2780 1310 2780 1290 {lab=vdd}
C {lab_pin.sym} 2780 1290 0 1 {name=l162 lab=vdd}
N 2780 1340 2880 1340 {lab=vdd}
C {lab_pin.sym} 2880 1340 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1520 0 0 {name=MIN1 W=2 L=0.15 nf=1 mult=1}
N 2780 1490 2780 1470 {lab=tb1}
C {lab_pin.sym} 2780 1470 0 1 {name=l164 lab=tb1}
N 2740 1520 2710 1520 {lab=trim[1]}
C {lab_pin.sym} 2710 1520 0 0 {name=l165 lab=trim[1]}
N 2780 1550 2780 1570 {lab=vss}
C {lab_pin.sym} 2780 1570 0 1 {name=l166 lab=vss}
N 2780 1520 2880 1520 {lab=vss}
C {lab_pin.sym} 2880 1520 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2420 800 0 0 {name=MU2 W=8 L=4 nf=4 mult=1}
N 2440 830 2440 850 {lab=d2}
C {lab_pin.sym} 2440 850 0 1 {name=l168 lab=d2}
N 2400 800 2370 800 {lab=pdac}
C {lab_pin.sym} 2370 800 0 0 {name=l169 lab=pdac}
N 2440 770 2440 750 {lab=vdd}
C {lab_pin.sym} 2440 750 0 1 {name=l170 lab=vdd}
N 2440 800 2540 800 {lab=vdd}
C {lab_pin.sym} 2540 800 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2420 980 0 0 {name=MSP2 W=4 L=0.15 nf=2 mult=1}
N 2440 950 2440 930 {lab=d2}
C {lab_pin.sym} 2440 930 0 1 {name=l172 lab=d2}
N 2400 980 2370 980 {lab=trim[2]}
C {lab_pin.sym} 2370 980 0 0 {name=l173 lab=trim[2]}
N 2440 1010 2440 1030 {lab=n1p}
C {lab_pin.sym} 2440 1030 0 1 {name=l174 lab=n1p}
N 2440 980 2540 980 {lab=vss}
C {lab_pin.sym} 2540 980 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1160 0 0 {name=MSN2 W=4 L=0.15 nf=2 mult=1}
N 2440 1130 2440 1110 {lab=d2}
C {lab_pin.sym} 2440 1110 0 1 {name=l176 lab=d2}
N 2400 1160 2370 1160 {lab=tb2}
C {lab_pin.sym} 2370 1160 0 0 {name=l177 lab=tb2}
N 2440 1190 2440 1210 {lab=n1n}
C {lab_pin.sym} 2440 1210 0 1 {name=l178 lab=n1n}
N 2440 1160 2540 1160 {lab=vss}
C {lab_pin.sym} 2540 1160 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1340 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1}
N 2440 1370 2440 1390 {lab=tb2}
C {lab_pin.sym} 2440 1390 0 1 {name=l180 lab=tb2}
N 2400 1340 2370 1340 {lab=trim[2]}
C {lab_pin.sym} 2370 1340 0 0 {name=l181 lab=trim[2]}
N 2440 1310 2440 1290 {lab=vdd}
C {lab_pin.sym} 2440 1290 0 1 {name=l182 lab=vdd}
N 2440 1340 2540 1340 {lab=vdd}
C {lab_pin.sym} 2540 1340 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1520 0 0 {name=MIN2 W=2 L=0.15 nf=1 mult=1}
N 2440 1490 2440 1470 {lab=tb2}
C {lab_pin.sym} 2440 1470 0 1 {name=l184 lab=tb2}
N 2400 1520 2370 1520 {lab=trim[2]}
C {lab_pin.sym} 2370 1520 0 0 {name=l185 lab=trim[2]}
N 2440 1550 2440 1570 {lab=vss}
C {lab_pin.sym} 2440 1570 0 1 {name=l186 lab=vss}
N 2440 1520 2540 1520 {lab=vss}
C {lab_pin.sym} 2540 1520 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MU3 W=16 L=4 nf=8 mult=1}
N 2100 830 2100 850 {lab=d3}
C {lab_pin.sym} 2100 850 0 1 {name=l188 lab=d3}
N 2060 800 2030 800 {lab=pdac}
C {lab_pin.sym} 2030 800 0 0 {name=l189 lab=pdac}
N 2100 770 2100 750 {lab=vdd}
C {lab_pin.sym} 2100 750 0 1 {name=l190 lab=vdd}
N 2100 800 2200 800 {lab=vdd}
C {lab_pin.sym} 2200 800 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 980 0 0 {name=MSP3 W=4 L=0.15 nf=2 mult=1}
N 2100 950 2100 930 {lab=d3}
C {lab_pin.sym} 2100 930 0 1 {name=l192 lab=d3}
N 2060 980 2030 980 {lab=trim[3]}
C {lab_pin.sym} 2030 980 0 0 {name=l193 lab=trim[3]}
N 2100 1010 2100 1030 {lab=n1p}
C {lab_pin.sym} 2100 1030 0 1 {name=l194 lab=n1p}
N 2100 980 2200 980 {lab=vss}
C {lab_pin.sym} 2200 980 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1160 0 0 {name=MSN3 W=4 L=0.15 nf=2 mult=1}
N 2100 1130 2100 1110 {lab=d3}
C {lab_pin.sym} 2100 1110 0 1 {name=l196 lab=d3}
N 2060 1160 2030 1160 {lab=tb3}
C {lab_pin.sym} 2030 1160 0 0 {name=l197 lab=tb3}
N 2100 1190 2100 1210 {lab=n1n}
C {lab_pin.sym} 2100 1210 0 1 {name=l198 lab=n1n}
N 2100 1160 2200 1160 {lab=vss}
C {lab_pin.sym} 2200 1160 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1340 0 0 {name=MIP3 W=2 L=0.15 nf=1 mult=1}
N 2100 1370 2100 1390 {lab=tb3}
C {lab_pin.sym} 2100 1390 0 1 {name=l200 lab=tb3}
N 2060 1340 2030 1340 {lab=trim[3]}
C {lab_pin.sym} 2030 1340 0 0 {name=l201 lab=trim[3]}
N 2100 1310 2100 1290 {lab=vdd}
C {lab_pin.sym} 2100 1290 0 1 {name=l202 lab=vdd}
N 2100 1340 2200 1340 {lab=vdd}
C {lab_pin.sym} 2200 1340 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1520 0 0 {name=MIN3 W=2 L=0.15 nf=1 mult=1}
N 2100 1490 2100 1470 {lab=tb3}
C {lab_pin.sym} 2100 1470 0 1 {name=l204 lab=tb3}
N 2060 1520 2030 1520 {lab=trim[3]}
C {lab_pin.sym} 2030 1520 0 0 {name=l205 lab=trim[3]}
N 2100 1550 2100 1570 {lab=vss}
C {lab_pin.sym} 2100 1570 0 1 {name=l206 lab=vss}
N 2100 1520 2200 1520 {lab=vss}
C {lab_pin.sym} 2200 1520 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 800 0 0 {name=MU4 W=32 L=4 nf=16 mult=1}
N 1760 830 1760 850 {lab=d4}
C {lab_pin.sym} 1760 850 0 1 {name=l208 lab=d4}
N 1720 800 1690 800 {lab=pdac}
C {lab_pin.sym} 1690 800 0 0 {name=l209 lab=pdac}
N 1760 770 1760 750 {lab=vdd}
C {lab_pin.sym} 1760 750 0 1 {name=l210 lab=vdd}
N 1760 800 1860 800 {lab=vdd}
C {lab_pin.sym} 1860 800 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 980 0 0 {name=MSP4 W=4 L=0.15 nf=2 mult=1}
N 1760 950 1760 930 {lab=d4}
C {lab_pin.sym} 1760 930 0 1 {name=l212 lab=d4}
N 1720 980 1690 980 {lab=trim[4]}
C {lab_pin.sym} 1690 980 0 0 {name=l213 lab=trim[4]}
N 1760 1010 1760 1030 {lab=n1p}
C {lab_pin.sym} 1760 1030 0 1 {name=l214 lab=n1p}
N 1760 980 1860 980 {lab=vss}
C {lab_pin.sym} 1860 980 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1160 0 0 {name=MSN4 W=4 L=0.15 nf=2 mult=1}
N 1760 1130 1760 1110 {lab=d4}
C {lab_pin.sym} 1760 1110 0 1 {name=l216 lab=d4}
N 1720 1160 1690 1160 {lab=tb4}
C {lab_pin.sym} 1690 1160 0 0 {name=l217 lab=tb4}
N 1760 1190 1760 1210 {lab=n1n}
C {lab_pin.sym} 1760 1210 0 1 {name=l218 lab=n1n}
N 1760 1160 1860 1160 {lab=vss}
C {lab_pin.sym} 1860 1160 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1340 0 0 {name=MIP4 W=2 L=0.15 nf=1 mult=1}
N 1760 1370 1760 1390 {lab=tb4}
C {lab_pin.sym} 1760 1390 0 1 {name=l220 lab=tb4}
N 1720 1340 1690 1340 {lab=trim[4]}
C {lab_pin.sym} 1690 1340 0 0 {name=l221 lab=trim[4]}
N 1760 1310 1760 1290 {lab=vdd}
C {lab_pin.sym} 1760 1290 0 1 {name=l222 lab=vdd}
N 1760 1340 1860 1340 {lab=vdd}
C {lab_pin.sym} 1860 1340 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1520 0 0 {name=MIN4 W=2 L=0.15 nf=1 mult=1}
N 1760 1490 1760 1470 {lab=tb4}
C {lab_pin.sym} 1760 1470 0 1 {name=l224 lab=tb4}
N 1720 1520 1690 1520 {lab=trim[4]}
C {lab_pin.sym} 1690 1520 0 0 {name=l225 lab=trim[4]}
N 1760 1550 1760 1570 {lab=vss}
C {lab_pin.sym} 1760 1570 0 1 {name=l226 lab=vss}
N 1760 1520 1860 1520 {lab=vss}
C {lab_pin.sym} 1860 1520 0 1 {name=l227 lab=vss}
