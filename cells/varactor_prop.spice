* gate on the tank and channel on vctl, so raising vctl empties the channel and raises the frequency
.subckt varactor_prop outp outn vctl vssa
XMv1 vctl outp vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14   ; 56 um2 a side: Kvp near 100 MHz/V at 3.2 GHz with the ss_hot swing; 1 um length keeps the channel Q high
XMv2 vctl outn vctl vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14

* wire load, estimated until drawn
Cw_vctl vctl vssa 5f
.ends varactor_prop
