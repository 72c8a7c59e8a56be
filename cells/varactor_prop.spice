* varactor_prop: proportional-path MOS varactor pair, inversion-mode LVT NMOS.
* Gate on the tank, source/drain on vctl, body on vssa: raising vctl lowers Vgs, empties the channel
* and removes capacitance, so the frequency RISES with vctl (Kvp > 0). The tank common mode (about
* 1.09 V at tt) puts vctl = VDD/2 near the peak of the swing-averaged dC/dV, where Kvp moves least with Vt.
.subckt varactor_prop outp outn vctl vssa
XMv1 vctl outp vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15   ; 60 um2 a side: Kvp ~100 MHz/V at 3.2 GHz; L=1 keeps the channel Q high
XMv2 vctl outn vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15   ; matches XMv1
* -- estimated wire loads (block not drawn yet)
Cw_vctl vctl vssa 5f    ; estimate: vctl net inside the block
.ends varactor_prop
