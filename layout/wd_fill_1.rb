# ============================================================================
# wd_fill_1.rb  One-site filler
# ============================================================================
# The template frame alone, which keeps the tap stripes, wells and implants
# of a row closed across any gap (LEF CLASS CORE SPACER).

require_relative 'template'

cell = Wudrel::Cell.new('wd_fill_1', 1)
cell.frame
cell.finish(Wudrel.out_dir)
