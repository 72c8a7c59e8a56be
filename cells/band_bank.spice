* band_bank: 4-bit binary band bank, cap_mim_m3_1 in series with an NMOS switch across the tank.
* Bit k (b0 = LSB) switches 2^k unit branches: MIM outp-a, NMOS a-b, MIM b-outn. CODE UP = FREQUENCY UP:
* a bit at 1 turns its switch off (gate from the bit's inverter) and leaves only the series MIM with the
* switch's junctions. Off-state bias: a and b are tied to the bit itself through 40 kohm, so an off
* switch has its junctions at VDD (reverse biased, Vgs = -VDD) and an on switch has source and drain
* at 0 V (Vgs = VDD, lowest Ron). Unit branch: MIM 7.6 x 7.6 um (~120 fF), switch 24 um.
.subckt band_bank outp outn b0 b1 b2 b3 vdda vssa
* -- fixed tank capacitance (centres the 16 bands on 2.99-3.53 GHz band-mid)
XCfix outp outn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7   ; ~1.34 pF across the tank (2.7 pF a side): the coil's 1 nH needs 4.9 pF a side at 3.2 GHz
* -- bit 0: 1 unit
XCa0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=1    ; 1 unit MIM (~120 fF): one band step, ~33 MHz at 3.2 GHz
XCb0 outn b0n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=1   ; as XCa0, outn side
XMs0 a0 g0 b0n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6   ; 24 um: Ron ~30 ohm, branch Q ~35 at 3.2 GHz
XRa0 a0 b0 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7        ; 40 kohm bias of a0 from the bit: >200x the tank's 115 ohm a side
XRb0 b0n b0 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7       ; as XRa0
XMi0p g0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit inverter: static load only, minimum-ish
XMi0n g0 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit inverter pull-down
* -- bit 1: 2 units
XCa1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2    ; 2 unit MIMs: two band steps
XCb1 outn b1n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2   ; as XCa1, outn side
XMs1 a1 g1 b1n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12  ; 48 um: 2 x the unit switch, same branch Q
XRa1 a1 b1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7        ; 40 kohm bias from the bit
XRb1 b1n b1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7       ; as XRa1
XMi1p g1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit inverter
XMi1n g1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit inverter
* -- bit 2: 4 units
XCa2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=4    ; 4 unit MIMs: four band steps
XCb2 outn b2n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=4   ; as XCa2, outn side
XMs2 a2 g2 b2n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24  ; 96 um: 4 x the unit switch
XRa2 a2 b2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7        ; 40 kohm bias from the bit
XRb2 b2n b2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7       ; as XRa2
XMi2p g2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit inverter
XMi2n g2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit inverter
* -- bit 3: 8 units
XCa3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=8    ; 8 unit MIMs: eight band steps
XCb3 outn b3n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=8   ; as XCa3, outn side
XMs3 a3 g3 b3n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48  ; 192 um: 8 x the unit switch
XRa3 a3 b3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7        ; 40 kohm bias from the bit
XRb3 b3n b3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=7       ; as XRa3
XMi3p g3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit inverter
XMi3n g3 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit inverter
* -- estimated wire loads (block not drawn yet)
Cw_outp outp vssa 30f   ; estimate: tank rails to the 15 unit MIMs
Cw_outn outn vssa 30f   ; estimate: as outp
Cw_a3 a3 vssa 8f        ; estimate: MSB switch-side net (largest), smaller bits scale down
Cw_b3 b3n vssa 8f       ; estimate: as a3
Cw_a2 a2 vssa 4f        ; estimate
Cw_b2 b2n vssa 4f       ; estimate
Cw_a1 a1 vssa 2f        ; estimate
Cw_b1 b1n vssa 2f       ; estimate
Cw_a0 a0 vssa 1f        ; estimate
Cw_b0 b0n vssa 1f       ; estimate
.ends band_bank
