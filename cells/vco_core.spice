* the tail runs near its saturation edge at ss, 1.71 V, so its size sets the swing there. Both pairs are
* low-Vt because the regular-Vt stack (Vsg + Vgs = 1.69 V at ss, 1.71 V, -40 C) left the tail 15 mV
* and 0.34 mA, and the core did not oscillate there
.subckt vco_core outp outn ib vdda vssa

* tail current, 50 x ib
XMd ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2    ; 1 um length for mirror matching, low flicker and high output resistance
XRf ib gt vssa sky130_fd_pr__res_high_po_0p35 l=1.04           ; 2.0 kohm: the gate settles within 30 ns of start-up (tau about 7 ns with the diode), 22 MHz pole
XCf gt vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30               ; 1.9 pF filter of the tail gate
XMt tail gt vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=100  ; 400 um: 0.3 V overdrive at 5 mA keeps the tail saturated on the tank's low common mode at ss_hot; 50 x ib holds 0.8 V of swing at ss, 1.71 V, -40 C with the resistors high, where ib falls to 68 uA
XCt tail vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20             ; 0.87 pF: shorts the tail's 2f0 noise to ground

* cross-coupled pairs
XMn1 outp outn tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24   ; 48 um: Vgs low enough for the tail's headroom at 2.5 mA a side, gm over 3x the tank loss at start-up
XMn2 outn outp tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
XMp1 outp outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40   ; 160 um at the lvt minimum length: common mode 0.99 V at ss_hot, 1.06 V at tt and 1.18 V at ff_cold
XMp2 outn outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

* wire loads, estimated until drawn
Cw_outp outp vssa 20f
Cw_outn outn vssa 20f
Cw_tail tail vssa 10f
Cw_gt gt vssa 3f
.ends vco_core
