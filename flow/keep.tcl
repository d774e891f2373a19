# Clock gate, its enable and the PD gates stay as synthesised: no sizing, pin swap or buffer on CLK.
foreach name {u_cg u_cg_en u_rst_inv u_ready u_pdn u_pda} {
  set_dont_touch [get_cells $name]
}
set_dont_touch [get_nets CLK]
