# ============================================================================
# wd_th22_1.rb  TH22 C-element without reset
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th22_1', 12)
cell.frame

n_bottom = cell.template('nfet_bottom')
n_top = cell.template('nfet_top')
p_bottom = cell.template('pfet_bottom')
p_top = cell.template('pfet_top')
height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  X [Z] VSS [B] a1 [A] Z [X] n2 [A] VSS [B] n2
#   P  X [Z] VDD [B] c1 [A] Z [X] p2 [A] VDD [B] p2
# a1 and c1 are the series nodes of set and reset and carry no contact.
strip = cell.columns(cell.template('activ_edge_space'), %w[Z B A X A B],
                     [true, true, false, true, true, true, true])
cell.diffusion(strip, n_bottom, n_top)
cell.diffusion(strip, p_bottom, p_top)
cell.gates(strip, n_bottom, p_top)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[2, 3].each { |k| cell.contact(node[1], cell.track(k)) }
cell.strap('VSS', node[1], 0, cell.track(3))
cell.contact(node[5], cell.track(2))
cell.strap('VSS', node[5], 0, cell.track(2))

[9, 10, 11].each { |k| cell.contact(node[1], cell.track(k)) }
cell.strap('VDD', node[1], cell.track(9), height)
cell.contact(node[5], cell.track(11))
cell.strap('VDD', node[5], cell.track(11), height)

# ----------------------------------------------------------------------------
# Hold nodes n2 and p2
# ----------------------------------------------------------------------------
[node[4], node[6]].each do |x|
  [2, 3].each { |k| cell.contact(x, cell.track(k)) }
  cell.strap('n2', x, cell.track(2), cell.track(3))
end
cell.line('n2', cell.track(3), node[4], node[6])

[node[4], node[6]].each do |x|
  [9, 10, 11].each { |k| cell.contact(x, cell.track(k)) }
  cell.strap('p2', x, cell.track(9), cell.track(11))
end
cell.line('p2', cell.track(10), node[4], node[6])

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
# The N and P halves of Z meet only through the output gate column, so that
# no Z metal crosses tracks 5 to 7 and the X line passes between them.
output_gate = strip.gate_centre(0)

[2, 3].each { |k| cell.contact(node[3], cell.track(k)) }
cell.strap('Z', node[3], cell.track(2), cell.track(4))
cell.line('Z', cell.track(4), output_gate, node[3])
cell.gate_contact(strip, 0, 5)
cell.strap('Z', output_gate, cell.track(4), cell.track(5))

[9, 10, 11].each { |k| cell.contact(node[3], cell.track(k)) }
cell.strap('Z', node[3], cell.track(8), cell.track(11))
cell.line('Z', cell.track(8), output_gate, node[3])
cell.gate_contact(strip, 0, 7)
cell.strap('Z', output_gate, cell.track(7), cell.track(8))

cell.storage('Z', cell.box(strip.gate_right(2), n_bottom, strip.gate_left[3], n_top))
cell.storage('Z', cell.box(strip.gate_right(2), p_bottom, strip.gate_left[3], p_top))

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
[2, 3, 9, 10, 11].each { |k| cell.contact(node[0], cell.track(k)) }
cell.strap('X', node[0], cell.track(2), cell.track(11))
cell.gate_contact(strip, 3, 6)
cell.pin_line('X', cell.track(6), node[0], strip.gate_centre(3))
cell.port('X', cell.site_centre(3), cell.track(6))

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
[1, 5].each { |i| cell.gate_contact(strip, i, 5) }
cell.pin_line('B', cell.track(5), strip.gate_centre(1), strip.gate_centre(5))
cell.port('B', cell.site_centre(7), cell.track(5))

[2, 4].each { |i| cell.gate_contact(strip, i, 7) }
cell.pin_line('A', cell.track(7), strip.gate_centre(2), strip.gate_centre(4))
cell.port('A', cell.site_centre(6), cell.track(7))

cell.finish(Wudrel.out_dir)
