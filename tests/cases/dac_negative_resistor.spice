* dac, extracted by Magic
* dac_extracted_rc.spice with a negative value on resistor Rw4
.subckt dac TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 VCM VREFP VREFN VDDA VSSA
X0 SUBP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 SUBP__a_478_718n2 BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 BP1 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X3 SUBP__a_478_718n3 BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X4 BP2 SUBP__a_478_718n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X5 SUBP__a_478_718n1 BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X6 BP2 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X7 SUBP__a_478_718n1 BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X8 BP3 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X9 SUBP__a_478_718n2 BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X10 BP3 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X11 SUBP__a_478_718n3 BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X12 BP3 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X13 SUBP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X14 BP3 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X15 SUBP__a_478_718n1 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X16 BP4 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X17 SUBP__a_478_718n3 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X18 BP4 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X19 SUBP__a_478_718n1 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X20 BP4 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X21 SUBP__a_478_718n1 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X22 BP4 SUBP__a_478_718n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X23 SUBP__a_478_718n2 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X24 BP4 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X25 SUBP__a_478_718n3 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X26 BP4 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X27 SUBP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X28 BP4 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X29 SUBP__a_478_718n2 BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X30 BP4 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X31 SUBP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X32 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X33 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X34 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X35 SUBP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X36 BP5 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X37 SUBP__a_478_718n1 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X38 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X39 SUBP__a_478_718n1 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X40 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X41 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X42 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X43 SUBP__a_478_718n3 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X44 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X45 SUBP__a_478_718n3 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X46 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X47 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X48 BP5 SUBP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X49 SUBP__a_478_718n3 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X50 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X51 SUBP__a_478_718n1 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X52 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X53 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X54 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X55 SUBP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X56 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X57 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X58 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X59 SUBP__a_478_718n1 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X60 BP5 SUBP__a_478_718n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X61 SUBP__a_478_718n2 BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X62 BP5 SUBP__a_478_718n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X63 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X64 TOPP__a_343_706n1 BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X65 BP7 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X66 TOPP__a_343_706n1 BP8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X67 BP8 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X68 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X69 BP8 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X70 TOPP__a_343_706n1 BP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X71 BP9 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X72 TOPP__a_343_706n2 BP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X73 BP9 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X74 TOPP__a_343_706n1 BP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X75 BP9 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X76 TOPP__a_343_706n2 BP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X77 BP9 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X78 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X79 BP10 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X80 TOPP__a_343_706n2 BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X81 BP10 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X82 TOPP__a_343_706n3 BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X83 BP10 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X84 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X85 BP10 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X86 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X87 BP10 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X88 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X89 BP10 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X90 TOPP__a_343_706n1 BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X91 BP10 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X92 TOPP__a_343_706n1 BP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X93 BP10 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X94 TOPP__a_343_706n3 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X95 BP11 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X96 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X97 BP11 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X98 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X99 BP11 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X100 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X101 BP11 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X102 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X103 BP11 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X104 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X105 BP11 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X106 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X107 BP11 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X108 TOPP__a_343_706n3 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X109 BP11 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X110 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X111 BP11 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X112 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X113 BP11 TOPP__a_343_706n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X114 TOPP BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X115 BP11 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X116 TOPP__a_343_706n3 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X117 BP11 TOPP__a_343_706n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X118 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X119 BP11 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X120 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X121 BP11 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X122 TOPP__a_343_706n2 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X123 BP11 TOPP__a_343_706n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X124 TOPP__a_343_706n3 BP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X125 BP11 TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X126 SUBP__a_478_718n3 VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X127 TOPP__a_343_706n1 SUBP sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
X128 SUBP__a_478_718n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=17.05 l=17.05
X129 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X130 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X131 VSSA__a_694_167n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X132 VSSA__a_694_167n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X133 VSSA__a_694_167n3 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X134 VSSA VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X135 VSSA__a_694_167n1 VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X136 VSSA VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X137 VSSA__a_694_167n1 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X138 VSSA__a_694_167n1 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X139 VSSA__a_694_167n2 VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X140 VSSA__a_694_167n2 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X141 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X142 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X143 VSSA__a_694_167n2 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X144 VSSA VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X145 VSSA__a_694_167n1 VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X146 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X147 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X148 VSSA__a_694_167n3 VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X149 BP0 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X150 BP0 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X151 BP0 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X152 BP1 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X153 BP1 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X154 BP1 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X155 BP2 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X156 BP2 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X157 BP2 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X158 BP3 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X159 BP3 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X160 BP3 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X161 BP4 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X162 BP4 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X163 BP4 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X164 BP5 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X165 BP5 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X166 BP5 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X167 BP6 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X168 BP6 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X169 BP6 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X170 BP7 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X171 BP7 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X172 BP7 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X173 BP8 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X174 BP8 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X175 BP8 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X176 BP9 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X177 BP9 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X178 BP9 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X179 BP10 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X180 BP10 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X181 BP10 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X182 BP11 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X183 BP11 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X184 BP11 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X185 SUBN__a_585_740n3 BN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X186 SUBN__a_585_740n3 BN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X187 BN1 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X188 SUBN__a_585_740n1 BN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X189 BN2 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X190 SUBN__a_585_740n2 BN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X191 BN2 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X192 SUBN__a_585_740n2 BN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X193 BN3 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X194 SUBN__a_585_740n1 BN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X195 BN3 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X196 SUBN BN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X197 BN3 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X198 SUBN BN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X199 BN3 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X200 SUBN BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X201 BN4 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X202 SUBN__a_585_740n3 BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X203 BN4 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X204 SUBN__a_585_740n1 BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X205 BN4 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X206 SUBN__a_585_740n2 BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X207 BN4 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X208 SUBN__a_585_740n3 BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X209 BN4 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X210 SUBN BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X211 BN4 SUBN__a_585_740n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X212 SUBN__a_585_740n2 BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X213 BN4 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X214 SUBN BN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X215 BN4 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X216 SUBN__a_585_740n2 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X217 BN5 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X218 SUBN__a_585_740n2 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X219 BN5 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X220 SUBN__a_585_740n1 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X221 BN5 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X222 SUBN__a_585_740n1 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X223 BN5 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X224 SUBN__a_585_740n1 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X225 BN5 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X226 SUBN__a_585_740n3 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X227 BN5 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X228 SUBN__a_585_740n2 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X229 BN5 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X230 SUBN BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X231 BN5 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X232 SUBN__a_585_740n2 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X233 BN5 SUBN__a_585_740n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X234 SUBN BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X235 BN5 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X236 SUBN__a_585_740n1 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X237 BN5 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X238 SUBN BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X239 BN5 SUBN__a_585_740n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X240 SUBN__a_585_740n3 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X241 BN5 SUBN__a_585_740n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X242 SUBN__a_585_740n1 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X243 BN5 SUBN__a_585_740n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X244 SUBN__a_585_740n2 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X245 BN5 SUBN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X246 SUBN__a_585_740n3 BN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X247 BN5 SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X248 TOPN__a_657_233n2 BN6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X249 TOPN__a_657_233n2 BN7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X250 BN7 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X251 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X252 BN8 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X253 TOPN__a_657_233n1 BN8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X254 BN8 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X255 TOPN__a_657_233n1 BN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X256 BN9 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X257 TOPN__a_657_233n2 BN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X258 BN9 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X259 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X260 BN9 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X261 TOPN__a_657_233n1 BN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X262 BN9 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X263 TOPN__a_657_233n2 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X264 BN10 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X265 TOPN__a_657_233n1 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X266 BN10 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X267 TOPN__a_657_233n2 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X268 BN10 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X269 TOPN__a_657_233n3 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X270 BN10 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X271 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X272 BN10 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X273 TOPN__a_657_233n1 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X274 BN10 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X275 TOPN__a_657_233n3 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X276 BN10 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X277 TOPN__a_657_233n3 BN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X278 BN10 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X279 TOPN__a_657_233n3 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X280 BN11 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X281 TOPN__a_657_233n3 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X282 BN11 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X283 TOPN__a_657_233n2 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X284 BN11 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X285 TOPN__a_657_233n1 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X286 BN11 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X287 TOPN__a_657_233n2 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X288 BN11 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X289 TOPN__a_657_233n1 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X290 BN11 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X291 TOPN__a_657_233n3 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X292 BN11 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X293 TOPN BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X294 BN11 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X295 TOPN__a_657_233n1 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X296 BN11 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X297 TOPN__a_657_233n3 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X298 BN11 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X299 TOPN BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X300 BN11 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X301 TOPN__a_657_233n3 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X302 BN11 TOPN__a_657_233n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X303 TOPN__a_657_233n1 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X304 BN11 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X305 TOPN__a_657_233n1 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X306 BN11 TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X307 TOPN__a_657_233n2 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X308 BN11 TOPN__a_657_233n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X309 TOPN__a_657_233n2 BN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X310 BN11 TOPN__a_657_233n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X311 SUBN__a_585_740n1 VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X312 TOPN SUBN__a_585_740n2 sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
X313 SUBN__a_585_740n2 VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=17.05 l=17.05
X314 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X315 VSSA__a_694_167n3 VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X316 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X317 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X318 VSSA VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X319 VSSA VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X320 VSSA VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X321 VSSA__a_694_167n2 VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X322 VSSA__a_694_167n3 VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X323 VSSA__a_694_167n3 VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X324 VSSA VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X325 VSSA__a_694_167n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X326 VSSA VSSA__a_694_167n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X327 VSSA__a_694_167n1 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X328 VSSA VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X329 VSSA__a_694_167n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X330 VSSA__a_694_167n1 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X331 VSSA__a_694_167n2 VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X332 VSSA__a_694_167n2 VSSA__a_694_167n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X333 VSSA__a_694_167n3 VSSA__a_694_167n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X334 BN0 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X335 BN0 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X336 BN0 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X337 BN1 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X338 BN1 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X339 BN1 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X340 BN2 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X341 BN2 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X342 BN2 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X343 BN3 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X344 BN3 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X345 BN3 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X346 BN4 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X347 BN4 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X348 BN4 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X349 BN5 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X350 BN5 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X351 BN5 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X352 BN6 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X353 BN6 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X354 BN6 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X355 BN7 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X356 BN7 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X357 BN7 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X358 BN8 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X359 BN8 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X360 BN8 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X361 BN9 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X362 BN9 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X363 BN9 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X364 BN10 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X365 BN10 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X366 BN10 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X367 BN11 VCM_G VCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X368 BN11 VREFN_G VREFN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X369 BN11 VREFP_G VREFP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
Rw0 TOPP TOPP__a_343_706n1 4.7
Rw1 TOPP__a_343_706n1 TOPP__a_343_706n2 9.4
Rw2 TOPP__a_343_706n2 TOPP__a_343_706n3 14.1
Rw3 TOPN TOPN__a_657_233n1 4.7
Rw4 TOPN__a_657_233n1 TOPN__a_657_233n2 -9.4
Rw5 TOPN__a_657_233n2 TOPN__a_657_233n3 14.1
Rw6 SUBP SUBP__a_478_718n1 4.7
Rw7 SUBP__a_478_718n1 SUBP__a_478_718n2 9.4
Rw8 SUBP__a_478_718n2 SUBP__a_478_718n3 14.1
Rw9 SUBN SUBN__a_585_740n1 4.7
Rw10 SUBN__a_585_740n1 SUBN__a_585_740n2 9.4
Rw11 SUBN__a_585_740n2 SUBN__a_585_740n3 14.1
Rw12 VSSA VSSA__a_694_167n1 4.7
Rw13 VSSA__a_694_167n1 VSSA__a_694_167n2 9.4
Rw14 VSSA__a_694_167n2 VSSA__a_694_167n3 14.1
Cw0 TOPP VSSA__a_694_167n1 3e-15
Cw1 TOPP__a_343_706n1 VSSA__a_694_167n2 3e-15
Cw2 TOPP__a_343_706n2 VSSA__a_694_167n3 3e-15
Cw3 TOPP__a_343_706n3 VSSA 3e-15
Cw4 TOPP VSSA__a_694_167n1 2.25e-15
Cw5 TOPP__a_343_706n1 VSSA__a_694_167n2 2.25e-15
Cw6 TOPP__a_343_706n2 VSSA__a_694_167n3 2.25e-15
Cw7 TOPP__a_343_706n3 VSSA 2.25e-15
Cw8 TOPP VSSA__a_694_167n1 1.5e-15
Cw9 TOPP__a_343_706n1 VSSA__a_694_167n2 1.5e-15
Cw10 TOPP__a_343_706n2 VSSA__a_694_167n3 1.5e-15
Cw11 TOPP__a_343_706n3 VSSA 1.5e-15
Cw12 TOPP VSSA__a_694_167n1 7.5e-16
Cw13 TOPP__a_343_706n1 VSSA__a_694_167n2 7.5e-16
Cw14 TOPP__a_343_706n2 VSSA__a_694_167n3 7.5e-16
Cw15 TOPP__a_343_706n3 VSSA 7.5e-16
Cw16 SUBP VSSA__a_694_167n1 5e-16
Cw17 SUBP__a_478_718n1 VSSA__a_694_167n2 5e-16
Cw18 SUBP__a_478_718n2 VSSA__a_694_167n3 5e-16
Cw19 SUBP__a_478_718n3 VSSA 5e-16
Cw20 SUBP VSSA__a_694_167n1 3.75e-16
Cw21 SUBP__a_478_718n1 VSSA__a_694_167n2 3.75e-16
Cw22 SUBP__a_478_718n2 VSSA__a_694_167n3 3.75e-16
Cw23 SUBP__a_478_718n3 VSSA 3.75e-16
Cw24 SUBP VSSA__a_694_167n1 2.5e-16
Cw25 SUBP__a_478_718n1 VSSA__a_694_167n2 2.5e-16
Cw26 SUBP__a_478_718n2 VSSA__a_694_167n3 2.5e-16
Cw27 SUBP__a_478_718n3 VSSA 2.5e-16
Cw28 SUBP VSSA__a_694_167n1 1.25e-16
Cw29 SUBP__a_478_718n1 VSSA__a_694_167n2 1.25e-16
Cw30 SUBP__a_478_718n2 VSSA__a_694_167n3 1.25e-16
Cw31 SUBP__a_478_718n3 VSSA 1.25e-16
Cw32 TOPN VSSA__a_694_167n1 3e-15
Cw33 TOPN__a_657_233n1 VSSA__a_694_167n2 3e-15
Cw34 TOPN__a_657_233n2 VSSA__a_694_167n3 3e-15
Cw35 TOPN__a_657_233n3 VSSA 3e-15
Cw36 TOPN VSSA__a_694_167n1 2.25e-15
Cw37 TOPN__a_657_233n1 VSSA__a_694_167n2 2.25e-15
Cw38 TOPN__a_657_233n2 VSSA__a_694_167n3 2.25e-15
Cw39 TOPN__a_657_233n3 VSSA 2.25e-15
Cw40 TOPN VSSA__a_694_167n1 1.5e-15
Cw41 TOPN__a_657_233n1 VSSA__a_694_167n2 1.5e-15
Cw42 TOPN__a_657_233n2 VSSA__a_694_167n3 1.5e-15
Cw43 TOPN__a_657_233n3 VSSA 1.5e-15
Cw44 TOPN VSSA__a_694_167n1 7.5e-16
Cw45 TOPN__a_657_233n1 VSSA__a_694_167n2 7.5e-16
Cw46 TOPN__a_657_233n2 VSSA__a_694_167n3 7.5e-16
Cw47 TOPN__a_657_233n3 VSSA 7.5e-16
Cw48 SUBN VSSA__a_694_167n1 5e-16
Cw49 SUBN__a_585_740n1 VSSA__a_694_167n2 5e-16
Cw50 SUBN__a_585_740n2 VSSA__a_694_167n3 5e-16
Cw51 SUBN__a_585_740n3 VSSA 5e-16
Cw52 SUBN VSSA__a_694_167n1 3.75e-16
Cw53 SUBN__a_585_740n1 VSSA__a_694_167n2 3.75e-16
Cw54 SUBN__a_585_740n2 VSSA__a_694_167n3 3.75e-16
Cw55 SUBN__a_585_740n3 VSSA 3.75e-16
Cw56 SUBN VSSA__a_694_167n1 2.5e-16
Cw57 SUBN__a_585_740n1 VSSA__a_694_167n2 2.5e-16
Cw58 SUBN__a_585_740n2 VSSA__a_694_167n3 2.5e-16
Cw59 SUBN__a_585_740n3 VSSA 2.5e-16
Cw60 SUBN VSSA__a_694_167n1 1.25e-16
Cw61 SUBN__a_585_740n1 VSSA__a_694_167n2 1.25e-16
Cw62 SUBN__a_585_740n2 VSSA__a_694_167n3 1.25e-16
Cw63 SUBN__a_585_740n3 VSSA 1.25e-16
Rfloat0 TOPP__stray 0 1e15
.ends dac
