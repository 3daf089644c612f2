* Split MIM array test cell, side P
.subckt mim_split TOPP SUBP BP0 BP1 BP2 BP3 VCM VSSA

* main array
XC2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=2 m=2

* bridge
XCB TOPP SUBP sky130_fd_pr__cap_mim_m3_1 W=2.97 L=2.97 MF=1 m=1

* sub-array and termination
XC0 SUBP BP0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1 SUBP BP1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=2 m=2
XCT SUBP VCM sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* fixed capacitor on the sub-array node
XCS SUBP VSSA sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
.ends mim_split
