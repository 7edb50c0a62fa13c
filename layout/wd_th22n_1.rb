# ============================================================================
# wd_th22n_1.rb  TH22 with reset to 0, static hysteresis
# ============================================================================
#
# Storage node Z is set low by A.B, reset high by !A.!B, held low by
# X.(A+B) and held high by !X.(!A+!B). The output stage is an inverter of Z
# with a series PMOS and a parallel NMOS on RST, so X = !(Z + RST). While RST
# is high, X = 0 turns on the hold0 path and Z follows !(A.B).
#
# Columns, left to right:
#   output  N  VSS [RST] X  [Z] VSS      P  X  [RST] p3 [Z] VDD
#   core    N  n2  [B] VSS [A] n2 [X] Z [A] n1 [B] VSS
#           P  p2  [B] VDD [A] p2 [X] Z [A] p1 [B] VDD

require_relative 'template'

cell = Wudrel::Cell.new('wd_th22n_1', 15)
cell.frame

cnt = cell.kit('Cnt.a') / 2.0
n_bottom = cell.tpl('nfet_bottom')
n_top = cell.tpl('nfet_top')
p_bottom = cell.tpl('pfet_bottom')
p_top = cell.tpl('pfet_top')
pin = cell.tpl('pin_width')

# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------
out = cell.columns(cell.tpl('activ_edge_space'), %w[RST Z], [true, true, true])
out_n_top = cell.track(4) - cnt - cell.kit('Cnt.e')
out_p_bottom = cell.track(8) + cnt + cell.kit('Cnt.e')
cell.diffusion(out, n_bottom, out_n_top)
cell.diffusion(out, out_p_bottom, p_top)
cell.gates(out, n_bottom, p_top)

# ----------------------------------------------------------------------------
# Core: set, reset, hold0 and hold1
# ----------------------------------------------------------------------------
core = cell.columns(out.right + cell.kit('Act.b'), %w[B A X A B], [true, true, true, true, false, true])
cell.diffusion(core, n_bottom, n_top)
cell.diffusion(core, p_bottom, p_top)
cell.gates(core, n_bottom, p_top)

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[out.node_centre[0], out.node_centre[2], core.node_centre[1], core.node_centre[5]].each do |x|
  [2, 3].each { |k| cell.contact(x, cell.track(k)) } if x < core.left
  cell.contact(x, cell.track(2)) if x > core.left
  cell.strap('VSS', x, 0, x < core.left ? cell.track(3) : cell.track(2))
end
[out.node_centre[2], core.node_centre[1], core.node_centre[5]].each do |x|
  [10, 11].each { |k| cell.contact(x, cell.track(k)) }
  cell.strap('VDD', x, cell.track(10), cell.tpl('row_height'))
end

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
z_low = cell.track(4)
z_high = cell.track(8)
z_col = core.node_centre[3]
z_n = n_top - cell.kit('Cnt.c') - cnt
z_p = p_bottom + cell.kit('Cnt.c') + cnt
cell.contact(z_col, z_n)
cell.contact(z_col, z_p)
cell.strap('Z', z_col, z_n, z_low)
cell.strap('Z', z_col, z_p, z_high)
cell.contact(out.gate_centre(1), z_low)
cell.contact(out.gate_centre(1), z_high)
cell.line('Z', z_low, out.gate_centre(1), z_col)
cell.line('Z', z_high, out.gate_centre(1), z_col)
cell.storage('Z', cell.box(core.gate_right(2), n_bottom, core.gate_left[3], n_top))
cell.storage('Z', cell.box(core.gate_right(2), p_bottom, core.gate_left[3], p_top))

# ----------------------------------------------------------------------------
# Hold networks: n2 and p2
# ----------------------------------------------------------------------------
[0, 2].each do |i|
  cell.contact(core.node_centre[i], cell.track(3))
  cell.contact(core.node_centre[i], cell.track(9))
end
cell.line('n2', cell.track(3), core.node_centre[0], core.node_centre[2])
cell.line('p2', cell.track(9), core.node_centre[0], core.node_centre[2])

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
x_track = cell.track(6)
[2, 3].each { |k| cell.contact(out.node_centre[1], cell.track(k)) }
[9, 10, 11].each { |k| cell.contact(out.node_centre[0], cell.track(k)) }
cell.strap('X', out.node_centre[1], cell.track(2), x_track)
cell.strap('X', out.node_centre[0], x_track, cell.track(11))
cell.contact(core.gate_centre(2), x_track)
cell.line('X', x_track, out.node_centre[0], core.gate_centre(2), pin)
cell.port('X', cell.site_centre(3), x_track)

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
[1, 3].each { |i| cell.contact(core.gate_centre(i), cell.track(5)) }
cell.line('A', cell.track(5), core.gate_centre(1), core.gate_centre(3), pin)
cell.port('A', cell.site_centre(9), cell.track(5))

[0, 4].each { |i| cell.contact(core.gate_centre(i), cell.track(7)) }
cell.line('B', cell.track(7), core.gate_centre(0), core.gate_centre(4), pin)
cell.port('B', cell.site_centre(9), cell.track(7))

# RST pad with Via1 landings on the first two Metal2 tracks
rst = cell.track(4)
cell.contact(out.gate_centre(0), rst)
side = cell.kit('V1.a') / 2.0 + cell.kit('V1.c')
cap = cell.kit('V1.a') / 2.0 + cell.kit('V1.c1')
pad_half = cell.area_length(2 * side) / 2.0
cell.wire('RST', cell.site_centre(1) - side, rst - pad_half,
          cell.site_centre(1) + side, rst + pad_half)
cell.wire('RST', cell.site_centre(0) - cap, rst - side,
          cell.site_centre(1) + side, rst + side)
cell.port('RST', cell.site_centre(1), rst)

cell.finish(Wudrel.out_dir)
