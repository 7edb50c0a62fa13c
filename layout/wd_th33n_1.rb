# ============================================================================
# wd_th33n_1.rb  TH33 with active-low reset to 0
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th33n_1', 23)
cell.frame

height = cell.template('row_height')

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Nodes left to right, | being the break in the NFET strip:
#   N  X [Z] VSS [RESET_B] n3 | Z [X] n2 [A] n3 [B] n2 [C] n3 [A] b2 [B] b1 [C] Z  [A] a1 [B] a2 [C] n3
#   P  X [Z] VDD [RESET_B] Z    Z [X] p2 [A] VDD [B] c2 [C] c1 [A] Z  [B] d1 [C] d2 [A] VDD [B] p2 [C] VDD
# Set and reset are each two chains in parallel, so that a three-high stack
# switches Z as fast as the two-high stacks of wd_th22n_1. The series nodes
# a1 a2 b1 b2 c1 c2 d1 d2 carry no contact.
gates = ['Z', 'RESET_B', nil, 'X', 'A', 'B', 'C', 'A', 'B', 'C', 'A', 'B', 'C']
contacted = [true] * 14
contacted[9] = false
strip = cell.columns(cell.template('activ_edge_space'), gates, contacted)
cell.transistors(strip, [2])
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
cell.node_strap('VSS', node[1], [2, 3], 0)
cell.node_strap('VDD', node[1], [9, 10, 11], height)
[5, 11].each { |i| cell.node_strap('VDD', node[i], [11], height) }
cell.node_strap('VDD', node[13], [10, 11], height)

# ----------------------------------------------------------------------------
# Foot n3 and hold1 node n2
# ----------------------------------------------------------------------------
[2, 5, 7, 13].each { |i| cell.contact(node[i], cell.track(2)) }
cell.line('n3', cell.track(2), node[2], node[13])

[4, 6].each { |i| cell.contact(node[i], cell.track(3)) }
cell.line('n2', cell.track(3), node[4], node[6])

# ----------------------------------------------------------------------------
# Hold0 node p2
# ----------------------------------------------------------------------------
[4, 12].each { |i| cell.node_strap('p2', node[i], [9, 10]) }
cell.line('p2', cell.track(10), node[4], node[12])

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
# The NFET half of Z runs on track 4 and the PFET half on track 8, clear of
# the input lines on tracks 5 to 7.
output_gate = strip.gate_centre(0)

[3, 10].each { |i| cell.node_strap('Z', node[i], [3], cell.track(4)) }
cell.line('Z', cell.track(4), output_gate, node[10])

[2, 3].each { |i| cell.node_strap('Z', node[i], [9, 10], cell.track(8)) }
cell.node_strap('Z', node[8], [9], cell.track(8))
cell.line('Z', cell.track(8), output_gate, node[8])
cell.join_through_gate('Z', strip, 0, 4, 8)

cell.storage_region('Z', :n, strip.breaks[2][1], strip.gate_left[3])
cell.storage_region('Z', :n, strip.gate_right(9), strip.gate_left[10])
cell.storage_region('Z', :p, strip.gate_right(1), strip.gate_left[3])
cell.storage_region('Z', :p, strip.gate_right(7), strip.gate_left[8])

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
cell.output_node('X', strip, 3, cell.site_centre(2))

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
cell.gate_contact(strip, 1, 5)
cell.pin_line('RESET_B', cell.track(5), strip.gate_centre(1), cell.site_centre(4))
cell.port('RESET_B', cell.site_centre(3), cell.track(5))

{ 'A' => [5, [4, 7, 10]], 'B' => [6, [5, 8, 11]], 'C' => [7, [6, 9, 12]] }.each do |net, (k, columns)|
  columns.each { |i| cell.gate_contact(strip, i, k) }
  cell.pin_line(net, cell.track(k), strip.gate_centre(columns.first), strip.gate_centre(columns.last))
end
cell.port('A', cell.site_centre(11), cell.track(5))
cell.port('B', cell.site_centre(13), cell.track(6))
cell.port('C', cell.site_centre(15), cell.track(7))

cell.finish(Wudrel.out_dir)
