* an off switch's nodes charge through 40 kohm, so a band change settles for 5 to 40 ns by bit
.subckt band_bank outp outn b0 b1 b2 b3 vdda vssa

* fixed tank capacitance
XCfix outp outn sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2     ; 1.39 pF across the tank: gives back the capacitance of the 0.35 um lvt pmos pair and the larger buffer

* bit 0, one unit
XCa0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=1    ; 112 fF unit: 31 MHz step at 3.2 GHz typical, under 37 at ss_hot with the MIM high, and band 0 reaches below 3.17 GHz at ss, -40 C with the MIM low
XCb0 outn b0n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=1
XMs0 a0 g0 b0n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6   ; 24 um: 30 ohm on, branch Q about 35 at 3.2 GHz
XRa0 a0 b0 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7        ; 40 kohm from the bit: off junctions reverse biased at VDD, over 200x the tank's 115 ohm a side
XRb0 b0n b0 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XMi0p g0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0n g0 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, two units
XCa1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=2
XCb1 outn b1n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=2
XMs1 a1 g1 b1n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12  ; twice the unit switch, same branch Q
XRa1 a1 b1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XRb1 b1n b1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XMi1p g1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n g1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, four units
XCa2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=4
XCb2 outn b2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=4
XMs2 a2 g2 b2n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XRa2 a2 b2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XRb2 b2n b2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XMi2p g2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n g2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, eight units
XCa3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=8
XCb3 outn b3n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39 m=8
XMs3 a3 g3 b3n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48
XRa3 a3 b3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XRb3 b3n b3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7
XMi3p g3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n g3 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated until drawn
Cw_outp outp vssa 30f
Cw_outn outn vssa 30f
Cw_a3 a3 vssa 8f
Cw_b3 b3n vssa 8f
Cw_a2 a2 vssa 4f
Cw_b2 b2n vssa 4f
Cw_a1 a1 vssa 2f
Cw_b1 b1n vssa 2f
Cw_a0 a0 vssa 1f
Cw_b0 b0n vssa 1f
.ends band_bank
