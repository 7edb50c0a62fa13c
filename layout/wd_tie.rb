# ============================================================================
# wd_tie.rb  Tie-high and tie-low pair
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_tie', 5)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  L_LO [L_HI] VSS [L_LO] L_LO
#   P  L_HI [L_HI] VDD [L_LO] L_HI
# Each pin reaches its rail only through a channel, so that the gates it
# ties never sit on a rail directly.
strip = cell.columns(cell.template('activ_edge_space'), %w[L_HI L_LO],
                     [true, true, true])
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
cell.node_strap('VSS', node[1], [2, 3], 0)
cell.node_strap('VDD', node[1], [9, 10, 11], height)

# ----------------------------------------------------------------------------
# L_LO
# ----------------------------------------------------------------------------
[node[0], node[2]].each { |x| cell.node_strap('L_LO', x, [2, 3], cell.track(4)) }
cell.line('L_LO', cell.track(4), node[0], node[2])
cell.gate_contact(strip, 1, 5)
cell.strap('L_LO', strip.gate_centre(1), cell.track(4), cell.track(5))
cell.pin_line('L_LO', cell.track(5), cell.site_centre(2), cell.site_centre(4))
cell.port('L_LO', cell.site_centre(3), cell.track(5))

# ----------------------------------------------------------------------------
# L_HI
# ----------------------------------------------------------------------------
[node[0], node[2]].each { |x| cell.node_strap('L_HI', x, [9, 10, 11], cell.track(8)) }
cell.line('L_HI', cell.track(8), node[0], node[2])
cell.gate_contact(strip, 0, 7)
cell.strap('L_HI', strip.gate_centre(0), cell.track(7), cell.track(8))
cell.pin_line('L_HI', cell.track(7), cell.site_centre(0), cell.site_centre(2))
cell.port('L_HI', cell.site_centre(1), cell.track(7))

cell.finish(Wudrel.out_dir)
