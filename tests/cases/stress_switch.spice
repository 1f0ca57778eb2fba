* Two-device switch for the stress tests
.subckt scira_bootstrap VIN VOUT SAMPLE VDDA VSS
XMSW VIN GATE VOUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ mult=1 m=1
XMSD SD SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 mult=1 m=1
CW1 GATE VSS 5f
.ends
