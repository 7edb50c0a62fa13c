# ============================================================================
# wd_th22n_1.rb  TH22 with active-low reset to 0
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th22n_1', 14)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  X [Z] VSS [RESET_B] n3 [A] n2 [B] n3 [B] n1 [A] Z  [X] n2
#   P  X [Z] VDD [RESET_B] Z  [A] p2 [B] Z  [B] p1 [A] VDD [X] p2
# n1 and p1 are the series nodes of set and reset and carry no contact.
strip = cell.columns(cell.template('activ_edge_space'), %w[Z RESET_B A B B A X],
                     [true, true, true, true, true, false, true, true])
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
cell.node_strap('VSS', node[1], [2, 3], 0)
cell.node_strap('VDD', node[1], [9, 10, 11], height)
cell.node_strap('VDD', node[6], [11], height)

# ----------------------------------------------------------------------------
# Foot n3 and hold1 node n2
# ----------------------------------------------------------------------------
cell.node_strap('n3', node[2], [2, 3])
cell.contact(node[4], cell.track(3))
cell.line('n3', cell.track(3), node[2], node[4])

cell.contact(node[3], cell.track(2))
cell.node_strap('n2', node[7], [2, 3])
cell.line('n2', cell.track(2), node[3], node[7])

# ----------------------------------------------------------------------------
# Hold0 node p2
# ----------------------------------------------------------------------------
cell.node_strap('p2', node[3], [10, 11])
cell.node_strap('p2', node[7], [9, 10, 11])
cell.line('p2', cell.track(10), node[3], node[7])

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
# The X line passes between the gate contacts of the output column.
output_gate = strip.gate_centre(0)

cell.node_strap('Z', node[6], [3], cell.track(4))
cell.line('Z', cell.track(4), output_gate, node[6])

cell.node_strap('Z', node[2], [9, 10, 11], cell.track(8))
cell.node_strap('Z', node[4], [9], cell.track(8))
cell.line('Z', cell.track(8), output_gate, node[4])
cell.join_through_gate('Z', strip, 0, 4, 8)

cell.storage_region('Z', :n, strip.gate_right(5), strip.gate_left[6])
cell.storage_region('Z', :p, strip.gate_right(1), strip.gate_left[2])
cell.storage_region('Z', :p, strip.gate_right(3), strip.gate_left[4])

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
cell.output_node('X', strip, 6, cell.site_centre(5))

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
[2, 5].each { |i| cell.gate_contact(strip, i, 5) }
cell.pin_line('A', cell.track(5), strip.gate_centre(2), strip.gate_centre(5))
cell.port('A', cell.site_centre(6), cell.track(5))

[3, 4].each { |i| cell.gate_contact(strip, i, 7) }
cell.pin_line('B', cell.track(7), cell.site_centre(6), cell.site_centre(8))
cell.port('B', cell.site_centre(7), cell.track(7))

cell.gate_contact(strip, 1, 7)
cell.pin_line('RESET_B', cell.track(7), cell.site_centre(2), cell.site_centre(3))
cell.port('RESET_B', cell.site_centre(3), cell.track(7))

cell.finish(Wudrel.out_dir)
