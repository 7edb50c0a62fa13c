# ============================================================================
# wd_th12i_1.rb  Inverting TH12 (NOR2)
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th12i_1', 9)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  Y [B] VSS [A] Y   [A] VSS [B] Y
#   P  Y [B] c1  [A] VDD [A] d1  [B] Y
# c1 and d1 carry no contact but keep the spacing of the contacted N nodes.
strip = cell.columns(cell.template('activ_edge_space'), %w[B A A B],
                     [true, true, true, true, true])
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[node[1], node[3]].each { |x| cell.node_strap('VSS', x, [2], 0) }
cell.node_strap('VDD', node[2], [9, 10, 11], height)

# ----------------------------------------------------------------------------
# Output Y
# ----------------------------------------------------------------------------
[node[0], node[4]].each { |x| cell.node_strap('Y', x, [2, 3, 9, 10, 11]) }
cell.node_strap('Y', node[2], [2, 3])
cell.line('Y', cell.track(3), node[0], node[4])

cell.pin_line('Y', cell.track(6), node[0], node[4])
cell.port('Y', cell.site_centre(4), cell.track(6))

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
[1, 2].each { |i| cell.gate_contact(strip, i, 5) }
cell.pin_line('A', cell.track(5), strip.gate_centre(1), strip.gate_centre(2))
cell.port('A', cell.site_centre(4), cell.track(5))

[0, 3].each { |i| cell.gate_contact(strip, i, 7) }
cell.pin_line('B', cell.track(7), strip.gate_centre(0), strip.gate_centre(3))
cell.port('B', cell.site_centre(4), cell.track(7))

cell.finish(Wudrel.out_dir)
