* gate on the tank and channel on vctl, so raising vctl empties the channel and raises the frequency
.subckt varactor_prop outp outn vctl vssa
XMv1 vctl outp vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13   ; 52 um2 a side: Kvp 90 MHz/V at ss_hot and tt, 103 at ff_cold, where the lvt core's higher common mode raises it; 1 um length keeps the channel Q high
XMv2 vctl outn vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13

* wire load, estimated until drawn
Cw_vctl vctl vssa 5f
.ends varactor_prop
