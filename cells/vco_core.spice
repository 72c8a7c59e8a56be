* vco_core: complementary cross-coupled LC core with an NMOS tail mirrored from ib.
* ib: 100 uA sourced into this pin by the bias block, into the diode Md; the tail Mt mirrors it x40.
.subckt vco_core outp outn ib vdda vssa
* -- tail current: 4.0 mA = 40 x 100 uA
XMd ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1     ; diode for ib; L=1 um for mirror matching, lower flicker and high rout
XRf ib gt vssa sky130_fd_pr__res_high_po_0p35 l=4.06           ; 5.0 kohm: with Cf a 17 MHz pole (tau 9.5 ns) filters the bias noise above the loop; 50 kohm left the VCO drifting 2 MHz for 0.6 us after start (see failures)
XCf gt vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30               ; ~1.9 pF filter capacitor of the tail gate
XMt tail gt vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40  ; tail: x40 the diode, ~3.8 mA at tt: 1.16 V diff peak (only 2.5 mA, 0.72 V at ss_hot: tail headroom, open)
XCt tail vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20             ; ~0.87 pF tail capacitor: shorts the tail's 2f0 noise to ground
* -- cross-coupled pairs
XMn1 outp outn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24   ; 48 um: Vgs stays low enough for the tail's headroom at 2 mA a side; gm >3x the ~5 mS tank loss at start-up
XMn2 outn outp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24   ; matches XMn1
XMp1 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60   ; 240 um: low Vsg lifts the tank common mode to ~1.09 V, which centres the varactors' dC/dV at vctl = VDD/2
XMp2 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60   ; matches XMp1
* -- estimated wire loads (block not drawn yet)
Cw_outp outp vssa 20f   ; estimate: tank net from the pairs to the coil
Cw_outn outn vssa 20f   ; estimate: as outp
Cw_tail tail vssa 10f   ; estimate: tail net
Cw_gt gt vssa 3f        ; estimate: mirror gate net
.ends vco_core
