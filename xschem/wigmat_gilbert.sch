v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wigmat_gilbert.sch: switching phase detector and output filter
============================================================} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=AN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=BN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VBQ}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VBL}
C {iopin.sym} -400 320 0 0 {name=p9 lab=IBIAS}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {25 uA diode, 3 um fingers as in the tails} 45 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
W=45
L=0.5
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=TAILA}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {7.5 to 1 mirror, 0.19 mA in each cell} 45 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3
W=45
L=0.5
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=TAILB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {see M2} 45 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=SAP}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=GBPL}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=TAILA}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {same gate as a quad device, so every input sees one load} 45 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=SAN}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=GBNL}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=TAILA}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {see M4} 45 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=XN}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=GAPQ}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=SAP}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {3 um2 each for quad offset} 45 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M7
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=XP}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=GANQ}
C {lab_pin.sym} 380 30 0 1 {name=l27 lab=SAP}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=VSS}
T {see M6} 405 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M8
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 170 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=GAPQ}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=SAN}
C {lab_pin.sym} 380 200 0 1 {name=l32 lab=VSS}
T {see M6} 405 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M9
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 370 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 340 400 0 0 {name=l34 lab=GANQ}
C {lab_pin.sym} 380 430 0 1 {name=l35 lab=SAN}
C {lab_pin.sym} 380 400 0 1 {name=l36 lab=VSS}
T {see M6} 405 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M10
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 570 0 1 {name=l37 lab=SBP}
C {lab_pin.sym} 340 600 0 0 {name=l38 lab=GAPL}
C {lab_pin.sym} 380 630 0 1 {name=l39 lab=TAILB}
C {lab_pin.sym} 380 600 0 1 {name=l40 lab=VSS}
T {second cell, samples swapped, cancels the lower-pair delay} 405 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M11
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 770 0 1 {name=l41 lab=SBN}
C {lab_pin.sym} 340 800 0 0 {name=l42 lab=GANL}
C {lab_pin.sym} 380 830 0 1 {name=l43 lab=TAILB}
C {lab_pin.sym} 380 800 0 1 {name=l44 lab=VSS}
T {see M10} 405 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M12
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 970 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 340 1000 0 0 {name=l46 lab=GBPQ}
C {lab_pin.sym} 380 1030 0 1 {name=l47 lab=SBP}
C {lab_pin.sym} 380 1000 0 1 {name=l48 lab=VSS}
T {see M6} 405 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M13
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l49 lab=XP}
C {lab_pin.sym} 700 0 0 0 {name=l50 lab=GBNQ}
C {lab_pin.sym} 740 30 0 1 {name=l51 lab=SBP}
C {lab_pin.sym} 740 0 0 1 {name=l52 lab=VSS}
T {see M6} 765 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M14
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l53 lab=XP}
C {lab_pin.sym} 700 200 0 0 {name=l54 lab=GBPQ}
C {lab_pin.sym} 740 230 0 1 {name=l55 lab=SBN}
C {lab_pin.sym} 740 200 0 1 {name=l56 lab=VSS}
T {see M6} 765 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M15
W=10
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l57 lab=XN}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=GBNQ}
C {lab_pin.sym} 740 430 0 1 {name=l59 lab=SBN}
C {lab_pin.sym} 740 400 0 1 {name=l60 lab=VSS}
T {see M6} 765 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R1 W=5.73 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 720 630 0 1 {name=l62 lab=XP}
C {lab_pin.sym} 700 600 0 0 {name=l63 lab=VSS}
T {1.33 kohm loads, 5.73 um wide for head matching} 765 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=R2 W=5.73 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 770 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 720 830 0 1 {name=l65 lab=XN}
C {lab_pin.sym} 700 800 0 0 {name=l66 lab=VSS}
T {see R1} 765 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l67 lab=XP}
C {lab_pin.sym} 720 1030 0 1 {name=l68 lab=VSS}
T {first section, 3.5 ns with the load} 765 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C2 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l69 lab=XP}
C {lab_pin.sym} 1080 30 0 1 {name=l70 lab=VSS}
T {see C1} 1125 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=C3 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l71 lab=XN}
C {lab_pin.sym} 1080 230 0 1 {name=l72 lab=VSS}
T {see C1} 1125 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 400 0 0 {name=C4 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l73 lab=XN}
C {lab_pin.sym} 1080 430 0 1 {name=l74 lab=VSS}
T {see C1} 1125 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 600 0 0 {name=R3 W=5.73 L=179 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 570 0 1 {name=l75 lab=XP}
C {lab_pin.sym} 1080 630 0 1 {name=l76 lab=OUTP}
C {lab_pin.sym} 1060 600 0 0 {name=l77 lab=VSS}
T {10 kohm keeps the second section light on the first} 1125 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=R4 W=5.73 L=179 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 770 0 1 {name=l78 lab=XN}
C {lab_pin.sym} 1080 830 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 1060 800 0 0 {name=l80 lab=VSS}
T {see R3} 1125 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1000 0 0 {name=C5 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 970 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1080 1030 0 1 {name=l82 lab=VSS}
T {second section, 3.5 ns with the latch input} 1125 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C6 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 1440 30 0 1 {name=l84 lab=VSS}
T {see C5} 1485 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l85 lab=GAPQ}
C {lab_pin.sym} 1440 230 0 1 {name=l86 lab=AP}
T {0.52 pF coupling against about 40 fF of gate} 1485 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 370 0 1 {name=l87 lab=VBQ}
C {lab_pin.sym} 1440 430 0 1 {name=l88 lab=GAPQ}
C {lab_pin.sym} 1420 400 0 0 {name=l89 lab=VSS}
T {50 kohm bias feed, corner near 6 MHz} 1485 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 600 0 0 {name=C8 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 1 {name=l90 lab=GAPL}
C {lab_pin.sym} 1440 630 0 1 {name=l91 lab=AP}
T {see C7} 1485 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 800 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 770 0 1 {name=l92 lab=VBL}
C {lab_pin.sym} 1440 830 0 1 {name=l93 lab=GAPL}
C {lab_pin.sym} 1420 800 0 0 {name=l94 lab=VSS}
T {see R5} 1485 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1000 0 0 {name=C9 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 970 0 1 {name=l95 lab=GANQ}
C {lab_pin.sym} 1440 1030 0 1 {name=l96 lab=AN}
T {see C7} 1485 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l97 lab=VBQ}
C {lab_pin.sym} 1800 30 0 1 {name=l98 lab=GANQ}
C {lab_pin.sym} 1780 0 0 0 {name=l99 lab=VSS}
T {see R5} 1845 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C10 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l100 lab=GANL}
C {lab_pin.sym} 1800 230 0 1 {name=l101 lab=AN}
T {see C7} 1845 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 1 {name=l102 lab=VBL}
C {lab_pin.sym} 1800 430 0 1 {name=l103 lab=GANL}
C {lab_pin.sym} 1780 400 0 0 {name=l104 lab=VSS}
T {see R5} 1845 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C11 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l105 lab=GBPQ}
C {lab_pin.sym} 1800 630 0 1 {name=l106 lab=BP}
T {see C7} 1845 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l107 lab=VBQ}
C {lab_pin.sym} 1800 830 0 1 {name=l108 lab=GBPQ}
C {lab_pin.sym} 1780 800 0 0 {name=l109 lab=VSS}
T {see R5} 1845 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C12 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l110 lab=GBPL}
C {lab_pin.sym} 1800 1030 0 1 {name=l111 lab=BP}
T {see C7} 1845 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -30 0 1 {name=l112 lab=VBL}
C {lab_pin.sym} 2160 30 0 1 {name=l113 lab=GBPL}
C {lab_pin.sym} 2140 0 0 0 {name=l114 lab=VSS}
T {see R5} 2205 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 200 0 0 {name=C13 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 170 0 1 {name=l115 lab=GBNQ}
C {lab_pin.sym} 2160 230 0 1 {name=l116 lab=BN}
T {see C7} 2205 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 400 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 370 0 1 {name=l117 lab=VBQ}
C {lab_pin.sym} 2160 430 0 1 {name=l118 lab=GBNQ}
C {lab_pin.sym} 2140 400 0 0 {name=l119 lab=VSS}
T {see R5} 2205 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 600 0 0 {name=C14 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 570 0 1 {name=l120 lab=GBNL}
C {lab_pin.sym} 2160 630 0 1 {name=l121 lab=BN}
T {see C7} 2205 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 800 0 0 {name=R12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 770 0 1 {name=l122 lab=VBL}
C {lab_pin.sym} 2160 830 0 1 {name=l123 lab=GBNL}
C {lab_pin.sym} 2140 800 0 0 {name=l124 lab=VSS}
T {see R5} 2205 840 0 0 0.2 0.2 {}
