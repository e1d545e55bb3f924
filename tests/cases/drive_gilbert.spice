.subckt wigmat_gilbert AP AN BP BN OUTP OUTN VBQ VBL IBIAS VDDA VSS
*.PININFO AP:B AN:B BP:B BN:B OUTP:B OUTN:B VBQ:B VBL:B IBIAS:B VDDA:B VSS:B
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 TAILA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=45 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 TAILB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=45 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
