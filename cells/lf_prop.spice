* lf_prop: proportional filter of korclk
* R = 10 kOhm from vctl to vmid, C2 at vctl, vmid = VDD/2 from a resistive divider with decoupling.
* C2 total <= 1.5 pF at vctl: MIM 1.05 pF here + proportional varactor (assumed 0.3 pF until the VCO
* group reports) + pump output and wires (about 0.1 pF) -> pole 1/(2 pi R C2) = 10.6 MHz >= 4.4 fc.
* R is res_high_po_0p35, the type of the bias block's Rref, so Icp*R = 9 vmid R/Rref tracks.
* vmid: Thevenin 2.5 kOhm (two 5 kOhm), 180 uA: a 1.35 uA average pump current (30 ps at 450 uA,
* 100 MHz) moves it 3.4 mV; decoupled to both rails so it stays at VDD/2 at high frequency too.
.subckt lf_prop vctl vmid vdda vssa
XR    vctl vmid vssa sky130_fd_pr__res_high_po_0p35 l=9.08          $ 10.0 kOhm at tt (995 Ohm/um + 963 Ohm ends)
XC2   vctl vssa sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8            $ 1.05 pF ripple capacitor
XRa   vdda vmid vssa sky130_fd_pr__res_high_po_0p35 l=4.06          $ 5.0 kOhm upper half of the divider
XRb   vmid vssa vssa sky130_fd_pr__res_high_po_0p35 l=4.06          $ 5.0 kOhm lower half, equal geometry
XCma  vmid vdda sky130_fd_pr__cap_mim_m3_1 w=31 l=31                $ 2 pF decoupling to vdda (half of 4 pF)
XCmb  vmid vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31                $ 2 pF decoupling to vssa
Cw_vctl vctl vssa 10f   $ estimate: route to pump, varactor and bias
Cw_vmid vmid vssa 5f    $ estimate
.ends lf_prop
