# ============================================================================
# wd_th12_1.rb  TH12 (OR2)
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th12_1', 7)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  X [nr] VSS [A] nr [B] VSS
#   P  X [nr] VDD [A] p1 [B] nr
# p1 is the series node of the NOR pull-up and carries no contact.
strip = cell.columns(cell.template('activ_edge_space'), %w[nr A B],
                     [true, true, true, true])
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[node[1], node[3]].each { |x| cell.node_strap('VSS', x, [2, 3], 0) }
cell.node_strap('VDD', node[1], [9, 10, 11], height)

# ----------------------------------------------------------------------------
# NOR output nr
# ----------------------------------------------------------------------------
inverter_gate = strip.gate_centre(0)

cell.node_strap('nr', node[2], [2, 3], cell.track(4))
cell.line('nr', cell.track(4), inverter_gate, node[2])
cell.node_strap('nr', node[3], [9, 10, 11], cell.track(8))
cell.line('nr', cell.track(8), inverter_gate, node[3])
cell.join_through_gate('nr', strip, 0, 4, 8)

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
# X passes between the gate contacts of the inverter column to a landing on
# the second site.
cell.node_strap('X', node[0], [2, 3, 9, 10, 11])
cell.pin_line('X', cell.track(6), cell.site_centre(0), cell.site_centre(1))
cell.port('X', cell.site_centre(0), cell.track(6))

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
cell.gate_contact(strip, 1, 5)
cell.pin_line('A', cell.track(5), strip.gate_centre(1), cell.site_centre(4))
cell.port('A', cell.site_centre(3), cell.track(5))

cell.gate_contact(strip, 2, 7)
cell.pin_line('B', cell.track(7), cell.site_centre(3), cell.site_centre(6))
cell.port('B', cell.site_centre(5), cell.track(7))

cell.finish(Wudrel.out_dir)
