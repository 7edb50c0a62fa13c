# ============================================================================
# wd_th22_1.rb  TH22 C-element without reset
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th22_1', 12)
cell.frame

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
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
cell.node_strap('VSS', node[1], [2, 3], 0)
cell.node_strap('VSS', node[5], [2], 0)
cell.node_strap('VDD', node[1], [9, 10, 11], height)
cell.node_strap('VDD', node[5], [11], height)

# ----------------------------------------------------------------------------
# Hold nodes n2 and p2
# ----------------------------------------------------------------------------
[node[4], node[6]].each do |x|
  cell.node_strap('n2', x, [2, 3])
  cell.node_strap('p2', x, [9, 10, 11])
end
cell.line('n2', cell.track(3), node[4], node[6])
cell.line('p2', cell.track(10), node[4], node[6])

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
# The X line passes between the gate contacts of the output column.
output_gate = strip.gate_centre(0)

cell.node_strap('Z', node[3], [2, 3], cell.track(4))
cell.line('Z', cell.track(4), output_gate, node[3])
cell.node_strap('Z', node[3], [9, 10, 11], cell.track(8))
cell.line('Z', cell.track(8), output_gate, node[3])
cell.join_through_gate('Z', strip, 0, 4, 8)

cell.storage_region('Z', :n, strip.gate_right(2), strip.gate_left[3])
cell.storage_region('Z', :p, strip.gate_right(2), strip.gate_left[3])

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
cell.output_node('X', strip, 3, cell.site_centre(3))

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
