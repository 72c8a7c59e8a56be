* korclk_analog, behavioural: the loop's analog half in the phase domain, for setting the loop's
* numbers before the transistors exist (model/run.py behav). Same ports as cells/korclk_analog.spice.
* Parameters (deck .param): bv_f0 = VCO frequency at vctl = vmid and code 0 (Hz), bv_kvp (Hz/V),
* bv_lsb (Hz per fine unit), bv_icp (A at divide-by-32; x0.94 with r33 high), bv_r, bv_c2.
* The VCO is a phase integrator: v(th) = integral of (f - N*f_ref) in VCO cycles; the divider output
* rises when f_ref*time + v(th)/N crosses a whole number.
.subckt korclk_analog ref en pfd_en mod r33 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 dith early div divb ckp ckn vctl vmid outp outn vdda vssa vddd vssd
* ---- fine code: 256 equal resistors into a loaded node give a voltage linear in the number of ones
Rt0 t0 tsum 1e6
Rt1 t1 tsum 1e6
Rt2 t2 tsum 1e6
Rt3 t3 tsum 1e6
Rt4 t4 tsum 1e6
Rt5 t5 tsum 1e6
Rt6 t6 tsum 1e6
Rt7 t7 tsum 1e6
Rt8 t8 tsum 1e6
Rt9 t9 tsum 1e6
Rt10 t10 tsum 1e6
Rt11 t11 tsum 1e6
Rt12 t12 tsum 1e6
Rt13 t13 tsum 1e6
Rt14 t14 tsum 1e6
Rt15 t15 tsum 1e6
Rt16 t16 tsum 1e6
Rt17 t17 tsum 1e6
Rt18 t18 tsum 1e6
Rt19 t19 tsum 1e6
Rt20 t20 tsum 1e6
Rt21 t21 tsum 1e6
Rt22 t22 tsum 1e6
Rt23 t23 tsum 1e6
Rt24 t24 tsum 1e6
Rt25 t25 tsum 1e6
Rt26 t26 tsum 1e6
Rt27 t27 tsum 1e6
Rt28 t28 tsum 1e6
Rt29 t29 tsum 1e6
Rt30 t30 tsum 1e6
Rt31 t31 tsum 1e6
Rt32 t32 tsum 1e6
Rt33 t33 tsum 1e6
Rt34 t34 tsum 1e6
Rt35 t35 tsum 1e6
Rt36 t36 tsum 1e6
Rt37 t37 tsum 1e6
Rt38 t38 tsum 1e6
Rt39 t39 tsum 1e6
Rt40 t40 tsum 1e6
Rt41 t41 tsum 1e6
Rt42 t42 tsum 1e6
Rt43 t43 tsum 1e6
Rt44 t44 tsum 1e6
Rt45 t45 tsum 1e6
Rt46 t46 tsum 1e6
Rt47 t47 tsum 1e6
Rt48 t48 tsum 1e6
Rt49 t49 tsum 1e6
Rt50 t50 tsum 1e6
Rt51 t51 tsum 1e6
Rt52 t52 tsum 1e6
Rt53 t53 tsum 1e6
Rt54 t54 tsum 1e6
Rt55 t55 tsum 1e6
Rt56 t56 tsum 1e6
Rt57 t57 tsum 1e6
Rt58 t58 tsum 1e6
Rt59 t59 tsum 1e6
Rt60 t60 tsum 1e6
Rt61 t61 tsum 1e6
Rt62 t62 tsum 1e6
Rt63 t63 tsum 1e6
Rt64 t64 tsum 1e6
Rt65 t65 tsum 1e6
Rt66 t66 tsum 1e6
Rt67 t67 tsum 1e6
Rt68 t68 tsum 1e6
Rt69 t69 tsum 1e6
Rt70 t70 tsum 1e6
Rt71 t71 tsum 1e6
Rt72 t72 tsum 1e6
Rt73 t73 tsum 1e6
Rt74 t74 tsum 1e6
Rt75 t75 tsum 1e6
Rt76 t76 tsum 1e6
Rt77 t77 tsum 1e6
Rt78 t78 tsum 1e6
Rt79 t79 tsum 1e6
Rt80 t80 tsum 1e6
Rt81 t81 tsum 1e6
Rt82 t82 tsum 1e6
Rt83 t83 tsum 1e6
Rt84 t84 tsum 1e6
Rt85 t85 tsum 1e6
Rt86 t86 tsum 1e6
Rt87 t87 tsum 1e6
Rt88 t88 tsum 1e6
Rt89 t89 tsum 1e6
Rt90 t90 tsum 1e6
Rt91 t91 tsum 1e6
Rt92 t92 tsum 1e6
Rt93 t93 tsum 1e6
Rt94 t94 tsum 1e6
Rt95 t95 tsum 1e6
Rt96 t96 tsum 1e6
Rt97 t97 tsum 1e6
Rt98 t98 tsum 1e6
Rt99 t99 tsum 1e6
Rt100 t100 tsum 1e6
Rt101 t101 tsum 1e6
Rt102 t102 tsum 1e6
Rt103 t103 tsum 1e6
Rt104 t104 tsum 1e6
Rt105 t105 tsum 1e6
Rt106 t106 tsum 1e6
Rt107 t107 tsum 1e6
Rt108 t108 tsum 1e6
Rt109 t109 tsum 1e6
Rt110 t110 tsum 1e6
Rt111 t111 tsum 1e6
Rt112 t112 tsum 1e6
Rt113 t113 tsum 1e6
Rt114 t114 tsum 1e6
Rt115 t115 tsum 1e6
Rt116 t116 tsum 1e6
Rt117 t117 tsum 1e6
Rt118 t118 tsum 1e6
Rt119 t119 tsum 1e6
Rt120 t120 tsum 1e6
Rt121 t121 tsum 1e6
Rt122 t122 tsum 1e6
Rt123 t123 tsum 1e6
Rt124 t124 tsum 1e6
Rt125 t125 tsum 1e6
Rt126 t126 tsum 1e6
Rt127 t127 tsum 1e6
Rt128 t128 tsum 1e6
Rt129 t129 tsum 1e6
Rt130 t130 tsum 1e6
Rt131 t131 tsum 1e6
Rt132 t132 tsum 1e6
Rt133 t133 tsum 1e6
Rt134 t134 tsum 1e6
Rt135 t135 tsum 1e6
Rt136 t136 tsum 1e6
Rt137 t137 tsum 1e6
Rt138 t138 tsum 1e6
Rt139 t139 tsum 1e6
Rt140 t140 tsum 1e6
Rt141 t141 tsum 1e6
Rt142 t142 tsum 1e6
Rt143 t143 tsum 1e6
Rt144 t144 tsum 1e6
Rt145 t145 tsum 1e6
Rt146 t146 tsum 1e6
Rt147 t147 tsum 1e6
Rt148 t148 tsum 1e6
Rt149 t149 tsum 1e6
Rt150 t150 tsum 1e6
Rt151 t151 tsum 1e6
Rt152 t152 tsum 1e6
Rt153 t153 tsum 1e6
Rt154 t154 tsum 1e6
Rt155 t155 tsum 1e6
Rt156 t156 tsum 1e6
Rt157 t157 tsum 1e6
Rt158 t158 tsum 1e6
Rt159 t159 tsum 1e6
Rt160 t160 tsum 1e6
Rt161 t161 tsum 1e6
Rt162 t162 tsum 1e6
Rt163 t163 tsum 1e6
Rt164 t164 tsum 1e6
Rt165 t165 tsum 1e6
Rt166 t166 tsum 1e6
Rt167 t167 tsum 1e6
Rt168 t168 tsum 1e6
Rt169 t169 tsum 1e6
Rt170 t170 tsum 1e6
Rt171 t171 tsum 1e6
Rt172 t172 tsum 1e6
Rt173 t173 tsum 1e6
Rt174 t174 tsum 1e6
Rt175 t175 tsum 1e6
Rt176 t176 tsum 1e6
Rt177 t177 tsum 1e6
Rt178 t178 tsum 1e6
Rt179 t179 tsum 1e6
Rt180 t180 tsum 1e6
Rt181 t181 tsum 1e6
Rt182 t182 tsum 1e6
Rt183 t183 tsum 1e6
Rt184 t184 tsum 1e6
Rt185 t185 tsum 1e6
Rt186 t186 tsum 1e6
Rt187 t187 tsum 1e6
Rt188 t188 tsum 1e6
Rt189 t189 tsum 1e6
Rt190 t190 tsum 1e6
Rt191 t191 tsum 1e6
Rt192 t192 tsum 1e6
Rt193 t193 tsum 1e6
Rt194 t194 tsum 1e6
Rt195 t195 tsum 1e6
Rt196 t196 tsum 1e6
Rt197 t197 tsum 1e6
Rt198 t198 tsum 1e6
Rt199 t199 tsum 1e6
Rt200 t200 tsum 1e6
Rt201 t201 tsum 1e6
Rt202 t202 tsum 1e6
Rt203 t203 tsum 1e6
Rt204 t204 tsum 1e6
Rt205 t205 tsum 1e6
Rt206 t206 tsum 1e6
Rt207 t207 tsum 1e6
Rt208 t208 tsum 1e6
Rt209 t209 tsum 1e6
Rt210 t210 tsum 1e6
Rt211 t211 tsum 1e6
Rt212 t212 tsum 1e6
Rt213 t213 tsum 1e6
Rt214 t214 tsum 1e6
Rt215 t215 tsum 1e6
Rt216 t216 tsum 1e6
Rt217 t217 tsum 1e6
Rt218 t218 tsum 1e6
Rt219 t219 tsum 1e6
Rt220 t220 tsum 1e6
Rt221 t221 tsum 1e6
Rt222 t222 tsum 1e6
Rt223 t223 tsum 1e6
Rt224 t224 tsum 1e6
Rt225 t225 tsum 1e6
Rt226 t226 tsum 1e6
Rt227 t227 tsum 1e6
Rt228 t228 tsum 1e6
Rt229 t229 tsum 1e6
Rt230 t230 tsum 1e6
Rt231 t231 tsum 1e6
Rt232 t232 tsum 1e6
Rt233 t233 tsum 1e6
Rt234 t234 tsum 1e6
Rt235 t235 tsum 1e6
Rt236 t236 tsum 1e6
Rt237 t237 tsum 1e6
Rt238 t238 tsum 1e6
Rt239 t239 tsum 1e6
Rt240 t240 tsum 1e6
Rt241 t241 tsum 1e6
Rt242 t242 tsum 1e6
Rt243 t243 tsum 1e6
Rt244 t244 tsum 1e6
Rt245 t245 tsum 1e6
Rt246 t246 tsum 1e6
Rt247 t247 tsum 1e6
Rt248 t248 tsum 1e6
Rt249 t249 tsum 1e6
Rt250 t250 tsum 1e6
Rt251 t251 tsum 1e6
Rt252 t252 tsum 1e6
Rt253 t253 tsum 1e6
Rt254 t254 tsum 1e6
Rdith dith tsum 1e6
Rsum tsum 0 1e3
Bcode code 0 V = v(tsum)*1256/{vdd}
* ---- VCO and divider, phase domain
Bn nmod 0 V = 33 - u(v(mod)-{vdd}/2)
Bth 0 th I = bv_f0 + bv_kvp*(v(vctl)-v(vmid)) + bv_lsb*v(code) - v(nmod)*100e6
Cth th 0 1
Rth th 0 1e15
Bdiv div vssd V = {vdd}*0.5*(1+tanh(30*sin(2*pi*(100e6*time + v(th)/v(nmod)))))
Bdivb divb vssd V = {vdd} - v(div)
Rckp ckp vssa 1e6
Rckn ckn vssa 1e6
Routp outp 0 1e6
Routn outn 0 1e6
Bfout fout 0 V = (bv_f0 + bv_kvp*(v(vctl)-v(vmid)) + bv_lsb*v(code))/1e9
* ---- PFD (tri-state, delayed reset) and bang-bang detector, XSPICE with explicit ps delays
Aadc [ref div pfd_en] [ref_d div_d en_d] adcb
Aup one ref_d NULL rst up_d NULL dffm
Adn one div_d NULL rst dn_d NULL dffm
Aone one pu
Aand [up_d dn_d] both andm
Ainv en_d en_n invm
Aor [both en_n] rst orm
Abb div_d ref_d NULL NULL early_d NULL dffm
Adac [up_d dn_d early_d] [up dn early] dacb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model dffm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model pu d_pullup
.model andm d_and(rise_delay=150e-12 fall_delay=5e-12)
.model invm d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.model orm d_or(rise_delay=5e-12 fall_delay=5e-12)
* ---- pump into R to vmid with C2 (proportional path)
Bicp 0 vctl I = bv_icp*(1-0.06*u(v(r33)-{vdd}/2))*(v(up)-v(dn))/{vdd}
Rlf vctl vmid {bv_r}
Clf vctl 0 {bv_c2}
Bvmid vmid 0 V = {vdd}/2
.ends korclk_analog
