# ============================================================================
# wd_inv_2.rb  Inverter, two fingers
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_inv_2', 5)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  Y [A] VSS [A] Y
#   P  Y [A] VDD [A] Y
strip = cell.columns(cell.template('activ_edge_space'), %w[A A], [true, true, true])
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
cell.node_strap('VSS', node[1], [2, 3], 0)
cell.node_strap('VDD', node[1], [9, 10, 11], height)

# ----------------------------------------------------------------------------
# Output Y
# ----------------------------------------------------------------------------
[node[0], node[2]].each { |x| cell.node_strap('Y', x, [2, 3, 9, 10, 11]) }
cell.pin_line('Y', cell.track(6), node[0], node[2])
cell.port('Y', cell.site_centre(2), cell.track(6))

# ----------------------------------------------------------------------------
# Input A
# ----------------------------------------------------------------------------
[0, 1].each { |i| cell.gate_contact(strip, i, 5) }
cell.pin_line('A', cell.track(5), strip.gate_centre(0), strip.gate_centre(1))
cell.port('A', cell.site_centre(2), cell.track(5))

cell.finish(Wudrel.out_dir)
