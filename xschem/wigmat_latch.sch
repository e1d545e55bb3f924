v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wigmat_latch.sch: StrongARM comparator with SR hold
============================================================} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DEC}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=0.5
nf=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {narrow tail holds the input pair at low overdrive} 45 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
W=30
L=0.5
nf=4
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
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=DP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {15 um2 at L 0.5: offset 7.1 mV at 3 sigma with M4-M7} 45 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3
W=30
L=0.5
nf=4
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
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=DN}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {see M2} 45 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4
W=19.5
L=0.15
nf=4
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
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=LP}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=LN}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {2.9 um2 at L 0.15, resolves in 1.2 ns} 45 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5
W=19.5
L=0.15
nf=4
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
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=LN}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=LP}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {see M4} 45 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6
W=19.5
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=LN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=LP}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDDA}
T {2.9 um2 at L 0.15, as M4} 45 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M7
W=19.5
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=LP}
C {lab_pin.sym} 380 30 0 1 {name=l27 lab=LN}
C {lab_pin.sym} 380 0 0 1 {name=l28 lab=VDDA}
T {see M6} 405 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 170 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=LP}
C {lab_pin.sym} 380 200 0 1 {name=l32 lab=VDDA}
T {reset of all four nodes while EN is low} 405 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M9
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 370 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 340 400 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 380 430 0 1 {name=l35 lab=LN}
C {lab_pin.sym} 380 400 0 1 {name=l36 lab=VDDA}
T {see M8} 405 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 570 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 340 600 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 380 630 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 380 600 0 1 {name=l40 lab=VDDA}
T {see M8} 405 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 770 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 340 800 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 380 830 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 380 800 0 1 {name=l44 lab=VDDA}
T {see M8} 405 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 970 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 340 1000 0 0 {name=l46 lab=LP}
C {lab_pin.sym} 380 1030 0 1 {name=l47 lab=SET}
C {lab_pin.sym} 380 1000 0 1 {name=l48 lab=VDDA}
T {low threshold, equal loads on LP and LN} 405 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M13
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 740 -30 0 1 {name=l49 lab=SET}
C {lab_pin.sym} 700 0 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 740 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l52 lab=VSS}
T {see M12} 765 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 700 200 0 0 {name=l54 lab=LN}
C {lab_pin.sym} 740 230 0 1 {name=l55 lab=RST}
C {lab_pin.sym} 740 200 0 1 {name=l56 lab=VDDA}
T {see M12} 765 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M15
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 740 370 0 1 {name=l57 lab=RST}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 740 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l60 lab=VSS}
T {see M12} 765 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 700 600 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 740 630 0 1 {name=l63 lab=KQB}
C {lab_pin.sym} 740 600 0 1 {name=l64 lab=VDDA}
T {NOR SR latch holds DEC between edges} 765 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M17
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=l65 lab=KQB}
C {lab_pin.sym} 700 800 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 740 830 0 1 {name=l67 lab=QB}
C {lab_pin.sym} 740 800 0 1 {name=l68 lab=VDDA}
T {see M16} 765 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M18
W=0.5
L=0.15
nf=1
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
C {lab_pin.sym} 740 970 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 700 1000 0 0 {name=l70 lab=SET}
C {lab_pin.sym} 740 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l72 lab=VSS}
T {see M16} 765 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M19
W=0.5
L=0.15
nf=1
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
C {lab_pin.sym} 1100 -30 0 1 {name=l73 lab=QB}
C {lab_pin.sym} 1060 0 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1100 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l76 lab=VSS}
T {see M16} 1125 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M20
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 170 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1060 200 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 1100 230 0 1 {name=l79 lab=KQ}
C {lab_pin.sym} 1100 200 0 1 {name=l80 lab=VDDA}
T {see M16} 1125 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M21
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 1 {name=l81 lab=KQ}
C {lab_pin.sym} 1060 400 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1100 430 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1100 400 0 1 {name=l84 lab=VDDA}
T {see M16} 1125 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M22
W=0.5
L=0.15
nf=1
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
C {lab_pin.sym} 1100 570 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1060 600 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 1100 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l88 lab=VSS}
T {see M16} 1125 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=M23
W=0.5
L=0.15
nf=1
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
C {lab_pin.sym} 1100 770 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1060 800 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1100 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l92 lab=VSS}
T {see M16} 1125 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M24
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 970 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1060 1000 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 1100 1030 0 1 {name=l95 lab=DEC}
C {lab_pin.sym} 1100 1000 0 1 {name=l96 lab=VDDA}
T {DEC driver, dummy on Q balances the latch} 1125 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M25
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 1460 -30 0 1 {name=l97 lab=DEC}
C {lab_pin.sym} 1420 0 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 1460 30 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l100 lab=VSS}
T {see M24} 1485 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=M26
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 170 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 1460 230 0 1 {name=l103 lab=DUMMY}
C {lab_pin.sym} 1460 200 0 1 {name=l104 lab=VDDA}
T {see M24} 1485 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M27
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 1460 370 0 1 {name=l105 lab=DUMMY}
C {lab_pin.sym} 1420 400 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 1460 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=l108 lab=VSS}
T {see M24} 1485 440 0 0 0.2 0.2 {}
