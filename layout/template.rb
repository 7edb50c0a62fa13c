# ============================================================================
# template.rb  Shared thick-oxide cell template
# ============================================================================

require 'yaml'
require 'fileutils'

module Wudrel

  ROOT = File.expand_path('..', __dir__)

  # --------------------------------------------------------------------------
  # Rule table
  # --------------------------------------------------------------------------
  class RuleError < StandardError; end

  class Rules
    GROUPS = %w[layers kit template hardening]

    def initialize(path = File.join(ROOT, 'rules', 'sg13g2_hv.yaml'))
      @path = path
      begin
        text = File.read(path)
      rescue SystemCallError => e
        raise RuleError, "#{path}: cannot read rule table (#{e.message})"
      end
      begin
        @data = YAML.safe_load(text)
      rescue Psych::Exception => e
        raise RuleError, "#{path}: garbled rule table: #{e.message}"
      end
      raise RuleError, "#{path}: garbled rule table: not a mapping" unless @data.is_a?(Hash)
      GROUPS.each do |group|
        raise RuleError, "#{path}: garbled rule table: no '#{group}' section" unless @data[group].is_a?(Hash)
      end
    end

    def value(group, name)
      entry = @data[group][name]
      raise RuleError, "#{@path}: no rule '#{name}' in section '#{group}'" if entry.nil?
      raise RuleError, "#{@path}: rule '#{name}' in section '#{group}' has no value" unless entry.is_a?(Hash) && entry.key?('value')
      entry['value']
    end

    def number(group, name)
      v = value(group, name)
      raise RuleError, "#{@path}: rule '#{name}' in section '#{group}' is not a number" unless v.is_a?(Numeric)
      v
    end

    def kit(name)
      number('kit', name)
    end

    def tpl(name)
      number('template', name)
    end

    def hardening(name)
      number('hardening', name)
    end

    def layer(name)
      pair = @data['layers'][name]
      raise RuleError, "#{@path}: no layer '#{name}'" unless pair.is_a?(Array) && pair.size == 2
      pair
    end
  end

  # --------------------------------------------------------------------------
  # Columns of a transistor strip
  # --------------------------------------------------------------------------
  # Gates and diffusion nodes alternate from left to right. A node is
  # contacted when any strip drawn on these columns contacts it, so N and P
  # strips share one poly column per gate.
  class Columns
    attr_reader :gate_left, :node_centre, :left, :right, :gates

    def initialize(rules, x0, gates, contacted)
      raise ArgumentError, 'a strip has one node more than it has gates' unless contacted.size == gates.size + 1
      @gates = gates
      cnt = rules.kit('Cnt.a')
      to_gate = rules.kit('Cnt.f')
      end_enc = rules.kit('Cnt.c')
      gap = rules.kit('Gat.b1')
      length = rules.tpl('gate_length')
      @gate_left = []
      @node_centre = []
      @left = x0
      last = contacted.size - 1
      x = x0
      contacted.each_with_index do |c, i|
        if i == 0
          @node_centre << x + end_enc + cnt / 2.0
          x += end_enc + cnt + to_gate
        elsif i == last && c
          @node_centre << x + to_gate + cnt / 2.0
          x += to_gate + cnt + end_enc
        elsif i == last
          @node_centre << x + rules.kit('Act.c') / 2.0
          x += rules.kit('Act.c')
        elsif c
          @node_centre << x + to_gate + cnt / 2.0
          x += to_gate + cnt + to_gate
        else
          @node_centre << x + gap / 2.0
          x += gap
        end
        if i < gates.size
          @gate_left << x
          x += length
        end
      end
      @right = x
      @length = length
    end

    def gate_centre(i)
      @gate_left[i] + @length / 2.0
    end

    def gate_right(i)
      @gate_left[i] + @length
    end
  end

  # --------------------------------------------------------------------------
  # Cell
  # --------------------------------------------------------------------------
  class Cell
    attr_reader :rules, :width, :layout, :top, :name

    def initialize(name, sites, rules = Rules.new)
      @rules = rules
      @name = name
      @sites = sites
      @width = sites * rules.tpl('site_width')
      @layout = RBA::Layout.new
      @layout.dbu = rules.tpl('dbu')
      @top = @layout.create_cell(name)
      @nets = Hash.new { |h, k| h[k] = [] }
      @ports = []
      @labels = {}
      @storage = []
      @layers = {}
    end

    def layer(name)
      @layers[name] ||= begin
        l, d = @rules.layer(name)
        @layout.layer(l, d)
      end
    end

    def nm(v)
      (v / @layout.dbu).round
    end

    def box(x1, y1, x2, y2)
      xa, xb = [x1, x2].minmax
      ya, yb = [y1, y2].minmax
      RBA::Box.new(nm(xa), nm(ya), nm(xb), nm(yb))
    end

    def rect(layer_name, x1, y1, x2, y2)
      b = box(x1, y1, x2, y2)
      @top.shapes(layer(layer_name)).insert(b)
      b
    end

    # smallest length on the manufacturing grid that gives a Metal1 area of M1.d
    def area_length(width)
      step = 2 * kit('grid')
      (kit('M1.d') / width / step).ceil * step
    end

    def tpl(name)
      @rules.tpl(name)
    end

    def kit(name)
      @rules.kit(name)
    end

    # ------------------------------------------------------------------------
    # Frame: boundary, rails, tap stripes, wells and implants
    # ------------------------------------------------------------------------
    def frame
      w = @width
      h = tpl('row_height')
      rail = tpl('rail_width') / 2.0
      tap = tpl('tap_half_height')
      cnt = kit('Cnt.a') / 2.0

      rect('prBoundary', 0, 0, w, h)

      # rails with their tap stripes
      wire('VSS', 0, -rail, w, rail)
      wire('VDD', 0, h - rail, w, h + rail)
      rect('Activ', 0, -tap, w, tap)
      rect('Activ', 0, h - tap, w, h + tap)
      x = tpl('track_offset_x')
      while x < w
        rect('Cont', x - cnt, -cnt, x + cnt, cnt)
        rect('Cont', x - cnt, h - cnt, x + cnt, h + cnt)
        x += tpl('tap_contact_pitch')
      end

      # implants and wells
      psd = tpl('psd_tap_half_height')
      rect('pSD', -tpl('psd_tap_ext_x'), -psd, w + tpl('psd_tap_ext_x'), psd)
      rect('pSD', 0, tpl('pfet_bottom') - kit('pSD.i1'), w, tpl('psd_top'))
      rect('ThickGateOx', -tpl('tgo_ext_x'), tpl('tgo_bottom'), w + tpl('tgo_ext_x'), tpl('tgo_top'))
      rect('NWell', -tpl('nwell_ext_x'), tpl('nwell_bottom'), w + tpl('nwell_ext_x'), tpl('nwell_top'))

      port('VSS', w / 2.0, 0)
      port('VDD', w / 2.0, h)
    end

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    def columns(x0, gates, contacted)
      Columns.new(@rules, x0, gates, contacted)
    end

    # Activ of one strip over its columns, from y0 to y1
    def diffusion(cols, y0, y1)
      rect('Activ', cols.left, y0, cols.right, y1)
    end

    # straight gate columns from below the lowest to above the highest Activ
    def gates(cols, y0, y1)
      ext = kit('Gat.c')
      cols.gates.each_index do |i|
        rect('GatPoly', cols.gate_left[i], y0 - ext, cols.gate_right(i), y1 + ext)
      end
    end

    # contact on Activ or GatPoly, centred at (x, y)
    def contact(x, y)
      c = kit('Cnt.a') / 2.0
      rect('Cont', x - c, y - c, x + c, y + c)
    end

    # ------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------
    def wire(net, x1, y1, x2, y2)
      @nets[net] << rect('Metal1', x1, y1, x2, y2)
    end

    # vertical strap of Metal1 width over a contact column, with endcaps
    def strap(net, x, y1, y2)
      half = kit('M1.a') / 2.0
      cap = kit('M1.c1')
      lo, hi = [y1, y2].minmax
      wire(net, x - half, lo - half - cap, x + half, hi + half + cap)
    end

    # horizontal line on a track, optionally pin width
    def line(net, y, x1, x2, width = kit('M1.a'))
      half = width / 2.0
      cap = kit('M1.c1') + kit('Cnt.a') / 2.0
      lo, hi = [x1, x2].minmax
      wire(net, lo - cap, y - half, hi + cap, y + half)
    end

    def track(k)
      k * tpl('track_pitch')
    end

    def site_centre(k)
      tpl('track_offset_x') + k * tpl('site_width')
    end

    # ------------------------------------------------------------------------
    # Ports and storage nodes
    # ------------------------------------------------------------------------
    def port(net, x, y)
      @ports << net unless @ports.include?(net)
      @labels[net] = [x, y]
    end

    def storage(node, box)
      @storage << [node, box]
    end

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def finish(out_dir)
      @ports.each do |net|
        region = RBA::Region.new
        @nets[net].each { |b| region.insert(b) }
        region.merge.each { |poly| @top.shapes(layer('Metal1.pin')).insert(poly) }
        x, y = @labels[net]
        text = RBA::Text.new(net, RBA::Trans.new(nm(x), nm(y)))
        @top.shapes(layer('Metal1.text')).insert(text)
      end
      FileUtils.mkdir_p(out_dir)
      gds = File.join(out_dir, "#{@name}.gds")
      opts = RBA::SaveLayoutOptions.new
      opts.format = 'GDS2'
      @layout.write(gds, opts)
      File.write(File.join(out_dir, "#{@name}.storage.yaml"), storage_yaml)
      gds
    end

    def storage_yaml
      lines = ["# Generated by layout/#{@name}.rb: storage-node diffusion boxes in um",
               "cell: #{@name}", 'nodes:']
      lines[-1] = 'nodes: []' if @storage.empty?
      @storage.each do |node, b|
        coords = [b.left, b.bottom, b.right, b.top].map { |v| format('%.3f', v * @layout.dbu) }
        lines << "  - {node: #{node}, box: [#{coords.join(', ')}]}"
      end
      lines.join("\n") + "\n"
    end
  end

  # output folder from the command line ($out) or build/gds
  def self.out_dir
    defined?($out) && $out ? $out : File.join(ROOT, 'build', 'gds')
  end
end
