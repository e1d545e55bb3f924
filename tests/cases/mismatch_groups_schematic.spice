** reduced LVS schematic of the core: one device of each role, as xschem writes them
.subckt wigmat_limiter IN INB OUT OUTB VCM IBIAS VDDA VSS
*.PININFO IN:B INB:B OUT:B OUTB:B VCM:B IBIAS:B VDDA:B VSS:B
XC1 IN G1P sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XR1 VCM G1P VSS sky130_fd_pr__res_high_po W=0.35 L=30.0 mult=1 m=1
XR12 OUT VDDA VSS sky130_fd_pr__res_high_po W=1.41 L=3.6 mult=1 m=1
XM12 OUT G1P TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM15 TAIL1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=252.2 nf=52 mult=1 m=1
XM16 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5.0 nf=1 mult=1 m=1
XC8 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=15.0 L=15.0 MF=1 m=1
.ends
.subckt wigmat_gilbert AP OUTP IBIAS VDDA VSS
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 mult=1 m=1
XM2 TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=45 nf=15 mult=1 m=1
XM4 SAP GBPL TAILA VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10 nf=2 mult=1 m=1
XM6 XN GAPQ SAP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10 nf=2 mult=1 m=1
XM10 SBP GAPL TAILB VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10 nf=2 mult=1 m=1
XR1 XP VDDA VSS sky130_fd_pr__res_high_po W=5.73 L=26 mult=1 m=1
XR3 OUTP XP VSS sky130_fd_pr__res_high_po W=5.73 L=179 mult=1 m=1
XC7 GAPQ AP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
.ends
.subckt wigmat_bias IB1 VCM VDDA VSS
XMP2 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 mult=1 m=1
XMP3 IB1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends
.subckt wigmat_core INC INC_RTN VDDA VSS
*.PININFO INC:B INC_RTN:B VDDA:B VSS:B
xlimi INC INC_RTN ainc ainc_b vcm ib1 VDDA VSS wigmat_limiter
xgil ainc filt_p ib3 VDDA VSS wigmat_gilbert
xbias ib1 vcm VDDA VSS wigmat_bias
XCDEC1 VDDA dec_mid sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33 MF=1 m=1
.ends
