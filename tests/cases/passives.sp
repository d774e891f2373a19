* passives: block bench of Verda's passive leaf cells (verda_term_g, verda_term_d, verda_trim_g,
* verda_trim_d, verda_decap), as netlisted by xschem into build/xschem/. Prints, as "name = number":
* each resistance at DC and at 1 GHz (R_DD, behind C_DD, at 1 GHz only), each capacitance at 1 GHz, and
* the worst VDD impedance at the core (C_DD network with 1 nH + 0.2 ohm of package) from 0.1 to 3 GHz,
* with the frequency where it occurs. Before any figure it measures ideal reference networks with the
* same lines and stops with exit code 1 ("passives: FAIL ...") if one reads wrong, if a driven cell pin
* draws nothing or an undriven one draws current, if a capacitor reads resistive, or if a figure is not
* a positive finite number. Missing or garbled netlists stop ngspice itself with an error.
*
* Resistances are printed twice: *_model_* is the kit model alone; the plain figure adds the contact heads
* where the model leaves them out. R_TG and R_TD are generic poly, whose heads are estimated from the kit's
* own contact resistances of the loaded section (rcp1 per licon on poly, rcl1 per mcon) and the contact
* count across the drawn width. R_DD is 35 high_po legs, whose model holds the heads (estimate 0). The
* geometry copies below give the sizes; each is checked against the cell by simulating kit resistors of
* the copied size beside it (they must agree to 1e-6). The heads' temperature coefficient is not in the
* kit, so the head estimate is the section's value at every temperature.
*
* Corners: the passives follow the res and cap corners, not the transistor corner, so tt is section tt,
* ss_cold and ss_hot are section hh (res and cap high) at -40 and 85 C, ff_hot is section ll (res and cap
* low) at 85 C. Netlists first, from the project root:
*   for c in verda_term_g verda_term_d verda_trim_g verda_trim_d verda_decap; do xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem xschem/$c.sch || exit 1; done
* Runner, from the project root (tt alone: ngspice -b tests/cases/passives.sp):
*   for c in tt:tt:27 ss_cold:hh:-40 ss_hot:hh:85 ff_hot:ll:85; do n=${c%%:*}; r=${c#*:}; s=${r%%:*}; t=${r#*:}; echo "corner = $n"; sed -e "s/^\.lib \(.*\) tt$/.lib \1 $s/" -e "s/^\.temp 27$/.temp $t/" tests/cases/passives.sp | ngspice -b || exit 1; done

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/xschem/verda_term_g.spice
.include build/xschem/verda_term_d.spice
.include build/xschem/verda_trim_g.spice
.include build/xschem/verda_trim_d.spice
.include build/xschem/verda_decap.spice

* ---- Geometry copies (W, L in um, units in parallel) -----------------------------------------------------
.param w_tg = 30 l_tg = 28.33 m_tg = 1
.param w_td = 55 l_td = 54.80 m_td = 1
* Heads of R_TG and R_TD: licons at 0.34 um pitch and mcons at 0.36 um pitch across W, 0.08 um poly enclosure each
* side; rcp1 and rcl1 come from the loaded kit section.
.func heads(w) {2*(rcp1/(floor((w-0.33)/0.34)+1) + rcl1/(floor((w-0.33)/0.36)+1))}
.csparam hd_tg = {heads(w_tg)/m_tg}
.csparam hd_td = {heads(w_td)/m_td}
.csparam hd_dd = 0
* R_DD: 35 high_po legs of 5.73 x 0.52 um, written as seven groups of five, because m does not multiply
* the kit's high_po subcircuit in ngspice.
.subckt dd_five a b
XL1 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.52
XL2 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.52
XL3 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.52
XL4 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.52
XL5 a b 0 sky130_fd_pr__res_high_po_5p73 L=0.52
.ends
.subckt dd_copy a b
XF1 a b dd_five
XF2 a b dd_five
XF3 a b dd_five
XF4 a b dd_five
XF5 a b dd_five
XF6 a b dd_five
XF7 a b dd_five
.ends

* ---- Devices under test ---------------------------------------------------------------------------------
* Terminations: A driven, B at VSS (the kit's poly model is linear, so the drive level does not matter).
VTG tg 0 dc 0.1 ac 1
XTG tg 0 verda_term_g
VTD td 0 dc 0.25 ac 1
* R_TD from T to B; A, behind the shelf, left open
XTD tda 0 td verda_term_d
* Kit resistors of the copied geometry, to check the copies.
VTGK tgk 0 dc 0.1
XTGK tgk 0 sky130_fd_pr__res_generic_po W={w_tg} L={l_tg} m={m_tg}
VTDK tdk 0 dc 0.25
XTDK tdk 0 sky130_fd_pr__res_generic_po W={w_td} L={l_td} m={m_td}
VDDK ddk 0 dc 0.1 ac 1
XDDK ddk 0 dd_copy
* Trims: one node driven at a time, the other two held at AC ground through sources that must draw nothing.
VG2 g2a 0 dc 0 ac 1
VG2B g2b 0 dc 0
VG2C g2c 0 dc 0
XG2 g2a g2b g2c 0 verda_trim_g
VG4A g4a 0 dc 0
VG4 g4b 0 dc 0 ac 1
VG4C g4c 0 dc 0
XG4 g4a g4b g4c 0 verda_trim_g
VG6A g6a 0 dc 0
VG6B g6b 0 dc 0
VG6 g6c 0 dc 0 ac 1
XG6 g6a g6b g6c 0 verda_trim_g
VD2 d2a 0 dc 0 ac 1
VD2B d2b 0 dc 0
VD2C d2c 0 dc 0
XD2 d2a d2b d2c 0 verda_trim_d
VD4A d4a 0 dc 0
VD4 d4b 0 dc 0 ac 1
VD4C d4c 0 dc 0
XD4 d4a d4b d4c 0 verda_trim_d
VD6A d6a 0 dc 0
VD6B d6b 0 dc 0
VD6 d6c 0 dc 0 ac 1
XD6 d6a d6b d6c 0 verda_trim_d
* Decap: one pin driven at a time (VGB, VCAS, VDD), the others held at AC ground.
VGB1 gb1 0 dc 0 ac 1
VGB1C cs1 0 dc 0
VGB1D dd1 0 dc 0
XDC1 gb1 cs1 dd1 0 verda_decap
VCS2G gb2 0 dc 0
VCS2 cs2 0 dc 0 ac 1
VCS2D dd2 0 dc 0
XDC2 gb2 cs2 dd2 0 verda_decap
VDD3G gb3 0 dc 0
VDD3C cs3 0 dc 0
VDD3 dd3 0 dc 0 ac 1
XDC3 gb3 cs3 dd3 0 verda_decap
* VDD at the core with the package (test environment): the board's supply is AC ground, then 0.2 ohm and
* 1 nH to the core node vddc, where a 1 A AC test current makes v(vddc) the impedance.
RPKG 0 pkgm 0.2
LPKG pkgm vddc 1n
IZV 0 vddc dc 0 ac 1
XDC4 0 0 vddc 0 verda_decap

* ---- Reference networks for the measurement lines (ideal, test environment only) ---------------------
* 40 ohm through the resistance lines.
VRR rr 0 dc 0.1 ac 1
RREF rr 0 40
* 1 pF with 10 ohm in series through the capacitance lines.
VRC rc 0 dc 0 ac 1
RREFC rc rcm 10
CREF rcm 0 1p
* Worst |Z| over 0.1..3 GHz: rising (0.2 ohm + 1 nH, worst 18.851 ohm at 3 GHz), falling (100 pF, worst
* 15.915 ohm at 0.1 GHz) and peaking (1 nH || 100 pF || 10 ohm, worst 10 ohm at 503.3 MHz).
IZR 0 zr dc 0 ac 1
RZR zr zrm 0.2
LZR zrm 0 1n
IZF 0 zf dc 0 ac 1
CZF zf 0 100p
RZF zf 0 1g
IZP 0 zp dc 0 ac 1
RZP zp 0 10
LZP zp 0 1n
CZP zp 0 100p

.control
set num_threads=1
let w1g = 2*pi*1e9

* ---- DC: resistances ----------------------------------------------------------------------------------
op
* A pin that draws no current (open, or on the wrong net) stops the run before any division.
let nz = (abs(i(VRR)) lt 1e-9) + (abs(i(VTG)) lt 1e-9) + (abs(i(VTD)) lt 1e-9)
let nz = nz + (abs(i(VTGK)) lt 1e-9) + (abs(i(VTDK)) lt 1e-9)
if nz gt 0
  echo "passives: FAIL a resistor draws no DC current"
  quit 1
end
let ref_r = v(rr)/(-i(VRR))
let r_tg_m = v(tg)/(-i(VTG))
let r_td_m = v(td)/(-i(VTD))
let r_tgk = v(tgk)/(-i(VTGK))
let r_tdk = v(tdk)/(-i(VTDK))

* ---- 1 GHz: terminations, capacitances and R_DD -------------------------------------------------------
ac lin 1 1g 1g
let nz = (mag(i(VRC)) lt 1e-9) + (mag(i(VRR)) lt 1e-9) + (mag(i(VTG)) lt 1e-9) + (mag(i(VTD)) lt 1e-9)
let nz = nz + (mag(i(VDDK)) lt 1e-9) + (mag(i(VG2)) lt 1e-9) + (mag(i(VG4)) lt 1e-9) + (mag(i(VG6)) lt 1e-9)
let nz = nz + (mag(i(VD2)) lt 1e-9) + (mag(i(VD4)) lt 1e-9) + (mag(i(VD6)) lt 1e-9)
let nz = nz + (mag(i(VGB1)) lt 1e-9) + (mag(i(VCS2)) lt 1e-9) + (mag(i(VDD3)) lt 1e-9)
if nz gt 0
  echo "passives: FAIL a driven pin draws no current at 1 GHz"
  quit 1
end
let z_ref = v(rc)/(-i(VRC))
let ref_c = -1/(w1g*imag(z_ref))
let ref_esr = real(z_ref)
let z_rr = v(rr)/(-i(VRR))
let z_tg = v(tg)/(-i(VTG))
let z_td = v(td)/(-i(VTD))
let z_ddk = v(ddk)/(-i(VDDK))
* C = -1/(w Im Z) with Z = V/I into the driven pin; the ESR is Re Z.
let z_g2 = v(g2a)/(-i(VG2))
let z_g4 = v(g4b)/(-i(VG4))
let z_g6 = v(g6c)/(-i(VG6))
let z_d2 = v(d2a)/(-i(VD2))
let z_d4 = v(d4b)/(-i(VD4))
let z_d6 = v(d6c)/(-i(VD6))
let z_gb = v(gb1)/(-i(VGB1))
let z_cas = v(cs2)/(-i(VCS2))
* A capacitor figure must be a capacitor: resistance under 0.3 of its reactance.
let nres = (abs(real(z_g2)) gt 0.3*abs(imag(z_g2))) + (abs(real(z_g4)) gt 0.3*abs(imag(z_g4)))
let nres = nres + (abs(real(z_g6)) gt 0.3*abs(imag(z_g6))) + (abs(real(z_d2)) gt 0.3*abs(imag(z_d2)))
let nres = nres + (abs(real(z_d4)) gt 0.3*abs(imag(z_d4))) + (abs(real(z_d6)) gt 0.3*abs(imag(z_d6)))
let nres = nres + (abs(real(z_gb)) gt 0.3*abs(imag(z_gb))) + (abs(real(z_cas)) gt 0.3*abs(imag(z_cas)))
let z_dd = v(dd3)/(-i(VDD3))
let nres = nres + (imag(z_dd) ge 0)
if nres gt 0
  echo "passives: FAIL a trim or decap pin reads resistive or inductive, not capacitive"
  quit 1
end
let c_g2 = -1/(w1g*imag(z_g2))
let c_g4 = -1/(w1g*imag(z_g4))
let c_g6 = -1/(w1g*imag(z_g6))
let c_d2 = -1/(w1g*imag(z_d2))
let c_d4 = -1/(w1g*imag(z_d4))
let c_d6 = -1/(w1g*imag(z_d6))
let c_gb = -1/(w1g*imag(z_gb))
let c_cas = -1/(w1g*imag(z_cas))
let c_dd = -1/(w1g*imag(z_dd))
let r_dd_m = real(z_dd)
* Current drawn by the undriven pins (they share no device with the driven one), relative to a trim's.
let lk_g = vecmax(mag(i(VG2B))+mag(i(VG2C))+mag(i(VG4A))+mag(i(VG4C))+mag(i(VG6A))+mag(i(VG6B)))
let lk_d = vecmax(mag(i(VD2B))+mag(i(VD2C))+mag(i(VD4A))+mag(i(VD4C))+mag(i(VD6A))+mag(i(VD6B)))
let lk_c = vecmax(mag(i(VGB1C))+mag(i(VGB1D))+mag(i(VCS2G))+mag(i(VCS2D))+mag(i(VDD3G))+mag(i(VDD3C)))
let lk = (lk_g + lk_d + lk_c)/vecmax(mag(i(VG2)))

* ---- 0.1 to 3 GHz, 1 MHz steps: worst |Z| ---------------------------------------------------------------
ac lin 2901 100meg 3g
let fr = real(frequency)
let za = mag(v(zr))
let zfa = mag(v(zf))
let zpa = mag(v(zp))
let zv = mag(v(vddc))
let ref_zr = vecmax(za)
let ref_zr_f = vecmax(fr*(za eq ref_zr))
let ref_zf = vecmax(zfa)
let ref_zf_f = vecmax(fr*(zfa eq ref_zf))
let ref_zp = vecmax(zpa)
let ref_zp_f = vecmax(fr*(zpa eq ref_zp))
let z_vdd = vecmax(zv)
let z_vdd_f = vecmax(fr*(zv eq z_vdd))
let z_vdd_1g = zv[900]
let f_900 = fr[900]

* ---- Self-tests of the measurement lines (before any figure) ------------------------------------------
let ok = 1
if abs(op1.ref_r/40 - 1) gt 1e-4
  echo "passives: FAIL reference 40 ohm reads $&op1.ref_r ohm"
  let ok = 0
end
if abs(real(ac1.z_rr)/40 - 1) gt 1e-4
  echo "passives: FAIL reference 40 ohm at 1 GHz reads wrong"
  let ok = 0
end
if abs(ac1.ref_c/1e-12 - 1) gt 1e-4
  echo "passives: FAIL reference 1 pF reads $&ac1.ref_c F"
  let ok = 0
end
if abs(ac1.ref_esr/10 - 1) gt 1e-4
  echo "passives: FAIL reference 10 ohm ESR reads $&ac1.ref_esr ohm"
  let ok = 0
end
if (abs(ref_zr/sqrt(0.04 + (2*pi*3e9*1e-9)^2) - 1) gt 1e-4) or (abs(ref_zr_f/3e9 - 1) gt 1e-6)
  echo "passives: FAIL rising reference: worst $&ref_zr ohm at $&ref_zr_f Hz"
  let ok = 0
end
if (abs(ref_zf*(2*pi*1e8*100e-12) - 1) gt 1e-4) or (abs(ref_zf_f/1e8 - 1) gt 1e-6)
  echo "passives: FAIL falling reference: worst $&ref_zf ohm at $&ref_zf_f Hz"
  let ok = 0
end
if (abs(ref_zp/10 - 1) gt 1e-4) or (abs(ref_zp_f/(1/(2*pi*sqrt(1e-9*100e-12))) - 1) gt 2e-3)
  echo "passives: FAIL peaking reference: worst $&ref_zp ohm at $&ref_zp_f Hz"
  let ok = 0
end
if abs(f_900/1e9 - 1) gt 1e-9
  echo "passives: FAIL sweep point 900 is not 1 GHz"
  let ok = 0
end
* The geometry copies must be the cells' geometry. R_DD is compared to 1e-3 because the legs' capacitance
* to the substrate moves the 1 GHz real part by about 4e-4 between the copy alone and the legs behind C_DD;
* one leg more or less is 3%.
if (abs(op1.r_tgk/op1.r_tg_m - 1) gt 1e-6) or (abs(op1.r_tdk/op1.r_td_m - 1) gt 1e-6) or (abs(real(ac1.z_ddk)/ac1.r_dd_m - 1) gt 1e-3)
  echo "passives: FAIL the geometry copies in this bench differ from the cells"
  let ok = 0
end
if ac1.lk gt 1e-9
  echo "passives: FAIL an undriven cell pin draws current: pins swapped or shorted"
  let ok = 0
end
* Every figure a positive finite number (a NaN fails both comparisons).
let figs = vector(12)*0 - 1
let figs[0] = op1.r_tg_m
let figs[1] = op1.r_td_m
let figs[2] = ac1.r_dd_m
let figs[3] = ac1.c_g2
let figs[4] = ac1.c_g4
let figs[5] = ac1.c_g6
let figs[6] = ac1.c_d2
let figs[7] = ac1.c_d4
let figs[8] = ac1.c_d6
let figs[9] = ac1.c_gb
let figs[10] = ac1.c_cas
let figs[11] = ac1.c_dd
let good = vecmin((figs gt 0) and (figs lt 1e6))
if (good lt 1) or (z_vdd le 0) or (z_vdd ge 1e6) or (ac1.lk lt 0)
  echo "passives: FAIL a figure is not a positive finite number"
  let ok = 0
end
if ok eq 0
  quit 1
end

* ---- Figures ---------------------------------------------------------------------------------------------
let r_tg = op1.r_tg_m + hd_tg
let r_td = op1.r_td_m + hd_td
let r_tg_1g = real(ac1.z_tg) + hd_tg
let r_td_1g = real(ac1.z_td) + hd_td
let x_tg_1g = imag(ac1.z_tg)
let x_td_1g = imag(ac1.z_td)
let r_dd = ac1.r_dd_m + hd_dd
let r_tg_model = op1.r_tg_m
let r_td_model = op1.r_td_m
let r_dd_model = ac1.r_dd_m
let c_trim_g2 = ac1.c_g2*1e12
let c_trim_g4 = ac1.c_g4*1e12
let c_trim_g6 = ac1.c_g6*1e12
let c_trim_d2 = ac1.c_d2*1e12
let c_trim_d4 = ac1.c_d4*1e12
let c_trim_d6 = ac1.c_d6*1e12
let c_gb_pf = ac1.c_gb*1e12
let c_cas_pf = ac1.c_cas*1e12
let c_dd_pf = ac1.c_dd*1e12
let z_vdd_f_ghz = z_vdd_f/1e9
echo "r_tg_ohm = $&r_tg"
echo "r_tg_model_ohm = $&r_tg_model"
echo "r_tg_heads_ohm = $&hd_tg"
echo "r_tg_1g_ohm = $&r_tg_1g"
echo "x_tg_1g_ohm = $&x_tg_1g"
echo "r_td_ohm = $&r_td"
echo "r_td_model_ohm = $&r_td_model"
echo "r_td_heads_ohm = $&hd_td"
echo "r_td_1g_ohm = $&r_td_1g"
echo "x_td_1g_ohm = $&x_td_1g"
echo "r_dd_ohm = $&r_dd"
echo "r_dd_model_ohm = $&r_dd_model"
echo "r_dd_heads_ohm = $&hd_dd"
echo "c_trim_g2_pf = $&c_trim_g2"
echo "c_trim_g4_pf = $&c_trim_g4"
echo "c_trim_g6_pf = $&c_trim_g6"
echo "c_trim_d2_pf = $&c_trim_d2"
echo "c_trim_d4_pf = $&c_trim_d4"
echo "c_trim_d6_pf = $&c_trim_d6"
echo "c_gb_pf = $&c_gb_pf"
echo "c_cas_pf = $&c_cas_pf"
echo "c_dd_pf = $&c_dd_pf"
echo "z_vdd_max_ohm = $&z_vdd"
echo "z_vdd_max_f_ghz = $&z_vdd_f_ghz"
echo "z_vdd_1g_ohm = $&z_vdd_1g"
echo "passives: PASS"
quit 0
.endc
.end
