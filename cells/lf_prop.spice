* R has the type of the bias block's Rref, so Icp R tracks the sheet resistance
.subckt lf_prop vctl vmid vdda vssa
XR    vctl vmid vssa sky130_fd_pr__res_high_po_0p35 l=6.57          $ 7.5 kOhm at tt (995 Ohm/um + 963 Ohm ends): the divider's 2.5 kOhm at vmid carries the same current, so the path sees 10 kOhm
XC2   vctl vssa sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8            $ 1.05 pF ripple capacitor
XRa   vdda vmid vssa sky130_fd_pr__res_high_po_0p35 l=4.06          $ 5.0 kOhm upper half of the divider
XRb   vmid vssa vssa sky130_fd_pr__res_high_po_0p35 l=4.06          $ 5.0 kOhm lower half, equal geometry
XCma  vmid vdda sky130_fd_pr__cap_mim_m3_1 w=31 l=31                $ 2 pF decoupling to vdda (half of 4 pF)
XCmb  vmid vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31                $ 2 pF decoupling to vssa
Cw_vctl vctl vssa 10f
Cw_vmid vmid vssa 5f
.ends lf_prop
