* ivex crosstalk ladder: {title}
{include}
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* victim driver at v0
{victim}

* aggressor drivers at a0 and b0
{aggressor}

* lines a, v and b from their near ends (a0, v0, b0) to their far ends (a{sections}, v{sections}, b{sections}), {sections} L-sections each
* line resistance {r_line:.6g} ohm, ground capacitance {c_outer:.6g} fF (a, b) and {c_middle:.6g} fF (v), coupling {c_coupling:.6g} fF (v to a, v to b)
{ladder}

* receivers at the far ends
{receivers}
.options reltol=1e-4
.end
