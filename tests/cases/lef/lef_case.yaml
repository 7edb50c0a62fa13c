# ============================================================================
# lef_case.yaml  Shapes of the LEF writer's test cell
# ============================================================================
# Four sites wide. Boxes are layer, left, bottom, right, top in um, and labels
# are layer, text, x, y. The output Y is an L drawn as two overlapping boxes.

cell: lef_case

boxes:
  - [prBoundary,  0.00,  0.00, 1.92, 5.46]

  # Rails
  - [Metal1,      0.00, -0.24, 1.92, 0.24]
  - [Metal1.pin,  0.00, -0.24, 1.92, 0.24]
  - [Metal1,      0.00,  5.22, 1.92, 5.70]
  - [Metal1.pin,  0.00,  5.22, 1.92, 5.70]

  # Input A
  - [Metal1,      0.13,  2.31, 0.35, 3.15]
  - [Metal1.pin,  0.13,  2.31, 0.35, 3.15]

  # Output Y
  - [Metal1,      1.57,  0.84, 1.79, 4.41]
  - [Metal1,      1.05,  0.84, 1.79, 1.06]
  - [Metal1.pin,  1.57,  0.84, 1.79, 4.41]
  - [Metal1.pin,  1.05,  0.84, 1.79, 1.06]

  # Inner wires
  - [Metal1,      0.61,  1.47, 1.31, 1.69]
  - [Metal2,      0.62,  1.90, 0.82, 3.80]

labels:
  - [Metal1.text, VSS, 0.96, 0.00]
  - [Metal1.text, VDD, 0.96, 5.46]
  - [Metal1.text, A,   0.24, 2.52]
  - [Metal1.text, Y,   1.68, 2.52]
