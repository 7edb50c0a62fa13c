# ============================================================================
# wd_buf_4.rb  Buffer, four-finger output stage
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_buf_4', 11)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right:
#   N  nb [A] VSS [nb] X [nb] VSS [nb] X [nb] VSS
#   P  nb [A] VDD [nb] X [nb] VDD [nb] X [nb] VDD
strip = cell.columns(cell.template('activ_edge_space'), %w[A nb nb nb nb], [true] * 6)
cell.transistors(strip)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[node[1], node[3], node[5]].each do |x|
  cell.node_strap('VSS', x, [2, 3], 0)
  cell.node_strap('VDD', x, [9, 10, 11], height)
end

# ----------------------------------------------------------------------------
# Inner net nb
# ----------------------------------------------------------------------------
# The X straps cross the band between the strips, so the four output gates
# are joined by a GatPoly bar under them and contacted once, on the first.
cell.node_strap('nb', node[0], [2, 3, 9, 10, 11])
cell.gate_contact(strip, 1, 5)
cell.line('nb', cell.track(5), node[0], strip.gate_centre(1))

half = cell.template('gate_length') / 2.0
cell.rect('GatPoly', strip.gate_left[1], cell.track(5) - half, strip.gate_right(4), cell.track(5) + half)

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
[node[2], node[4]].each { |x| cell.node_strap('X', x, [2, 3, 9, 10, 11]) }
cell.pin_line('X', cell.track(6), node[2], cell.site_centre(9))
cell.port('X', cell.site_centre(6), cell.track(6))

# ----------------------------------------------------------------------------
# Input A
# ----------------------------------------------------------------------------
cell.gate_contact(strip, 0, 7)
cell.pin_line('A', cell.track(7), strip.gate_centre(0), cell.site_centre(2))
cell.port('A', cell.site_centre(2), cell.track(7))

cell.finish(Wudrel.out_dir)
