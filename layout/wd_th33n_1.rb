# ============================================================================
# wd_th33n_1.rb  TH33 with active-low reset to 0
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_th33n_1', 23)
cell.frame

n_bottom = cell.template('nfet_bottom')
n_top = cell.template('nfet_top')
p_bottom = cell.template('pfet_bottom')
p_top = cell.template('pfet_top')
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
cell.diffusion(strip, n_bottom, n_top)
cell.diffusion(strip, p_bottom, p_top, [2])
cell.gates(strip, n_bottom, p_top)
node = strip.node_centre

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
[2, 3].each { |k| cell.contact(node[1], cell.track(k)) }
cell.strap('VSS', node[1], 0, cell.track(3))

[9, 10, 11].each { |k| cell.contact(node[1], cell.track(k)) }
cell.strap('VDD', node[1], cell.track(9), height)
[5, 11].each do |i|
  cell.contact(node[i], cell.track(11))
  cell.strap('VDD', node[i], cell.track(11), height)
end
[10, 11].each { |k| cell.contact(node[13], cell.track(k)) }
cell.strap('VDD', node[13], cell.track(10), height)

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
[4, 12].each do |i|
  [9, 10].each { |k| cell.contact(node[i], cell.track(k)) }
  cell.strap('p2', node[i], cell.track(9), cell.track(10))
end
cell.line('p2', cell.track(10), node[4], node[12])

# ----------------------------------------------------------------------------
# Storage node Z
# ----------------------------------------------------------------------------
# The NFET half of Z runs on track 4 and the PFET half on track 8. They meet
# only through the output gate column, so that no Z metal crosses tracks 5
# to 7, where the inputs run.
output_gate = strip.gate_centre(0)

[3, 10].each do |i|
  cell.contact(node[i], cell.track(3))
  cell.strap('Z', node[i], cell.track(3), cell.track(4))
end
cell.line('Z', cell.track(4), output_gate, node[10])
cell.gate_contact(strip, 0, 5)
cell.strap('Z', output_gate, cell.track(4), cell.track(5))

[2, 3].each do |i|
  [9, 10].each { |k| cell.contact(node[i], cell.track(k)) }
  cell.strap('Z', node[i], cell.track(8), cell.track(10))
end
cell.contact(node[8], cell.track(9))
cell.strap('Z', node[8], cell.track(8), cell.track(9))
cell.line('Z', cell.track(8), output_gate, node[8])
cell.gate_contact(strip, 0, 7)
cell.strap('Z', output_gate, cell.track(7), cell.track(8))

cell.storage('Z', cell.box(strip.breaks[2][1], n_bottom, strip.gate_left[3], n_top))
cell.storage('Z', cell.box(strip.gate_right(9), n_bottom, strip.gate_left[10], n_top))
cell.storage('Z', cell.box(strip.gate_right(1), p_bottom, strip.gate_left[3], p_top))
cell.storage('Z', cell.box(strip.gate_right(7), p_bottom, strip.gate_left[8], p_top))

# ----------------------------------------------------------------------------
# Output X
# ----------------------------------------------------------------------------
[2, 3, 9, 10, 11].each { |k| cell.contact(node[0], cell.track(k)) }
cell.strap('X', node[0], cell.track(2), cell.track(11))
cell.gate_contact(strip, 3, 6)
cell.pin_line('X', cell.track(6), node[0], strip.gate_centre(3))
cell.port('X', cell.site_centre(2), cell.track(6))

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
