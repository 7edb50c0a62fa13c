# ============================================================================
# wd_tap.rb  Substrate and well tap, two sites
# ============================================================================

require_relative 'template'

cell = Wudrel::Cell.new('wd_tap', 2)
cell.frame
cell.finish(Wudrel.out_dir)
