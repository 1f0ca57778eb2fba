* SCIRA binary DAC array, one side

.subckt scira_cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 VREF VSS
* binary bits, one instance per bit so each draws its own mismatch
xc8 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=256 m=256
xc7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=128 m=128
xc6 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=64 m=64
xc5 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=32 m=32
xc4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=16 m=16
xc3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=8 m=8
xc2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=4 m=4
xc1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=2 m=2
xc0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1

* dummy unit, bottom plate held at VREF
xcd TOP VREF sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1

* The layout's ring of edge dummies has both plates on VSS. LVS drops such
* shorted devices, so the ring is not listed here.

.ends scira_cdac
