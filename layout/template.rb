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
      result = value(group, name)
      raise RuleError, "#{@path}: rule '#{name}' in section '#{group}' is not a number" unless result.is_a?(Numeric)
      result
    end

    def kit(name)
      number('kit', name)
    end

    def template(name)
      number('template', name)
    end

    def hardening(name)
      number('hardening', name)
    end

    def storage_node
      name = value('template', 'storage_node')
      unless name.is_a?(String) && name.match?(/\A[A-Za-z_]\w*\z/)
        raise RuleError, "#{@path}: template storage_node #{name.inspect} is not a net name"
      end
      name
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
    attr_reader :gate_left, :node_centre, :left, :right, :gates, :breaks

    # A nil gate is a break: the diffusion stops after the node on its left
    # and starts again, Act.b further on, with the node on its right.
    def initialize(rules, origin, gates, contacted)
      raise ArgumentError, 'a strip has one node more than it has gates' unless contacted.size == gates.size + 1
      @gates = gates
      contact = rules.kit('Cnt.a')
      to_gate = rules.kit('Cnt.f')
      enclosure = rules.kit('Cnt.c')
      gap = rules.kit('Gat.b1')
      @length = rules.template('gate_length')
      @gate_left = []
      @node_centre = []
      @breaks = {}
      @left = origin
      last = contacted.size - 1
      x = origin
      contacted.each_with_index do |with_contact, i|
        open_left = i == 0 || gates[i - 1].nil?
        open_right = i == last || gates[i].nil?
        if (open_left || gates[i].nil?) && !with_contact
          raise ArgumentError, "node #{i} starts a strip or ends it at a break and needs a contact"
        end

        if i == last && !with_contact
          @node_centre << x + rules.kit('Act.c') / 2.0
          x += rules.kit('Act.c')
        elsif with_contact
          x += open_left ? enclosure : to_gate
          @node_centre << x + contact / 2.0
          x += contact + (open_right ? enclosure : to_gate)
        else
          @node_centre << x + gap / 2.0
          x += gap
        end

        next unless i < gates.size

        if gates[i].nil?
          @breaks[i] = [x, x + rules.kit('Act.b')]
          @gate_left << nil
          x += rules.kit('Act.b')
        else
          @gate_left << x
          x += @length
        end
      end
      @right = x
    end

    def gate_centre(i)
      raise ArgumentError, "column #{i} is a break" if @gate_left[i].nil?
      @gate_left[i] + @length / 2.0
    end

    def gate_right(i)
      raise ArgumentError, "column #{i} is a break" if @gate_left[i].nil?
      @gate_left[i] + @length
    end

    # left and right ends of the diffusion pieces, with the listed breaks filled
    def pieces(filled = [])
      ends = [[@left, nil]]
      @breaks.keys.sort.each do |i|
        next if filled.include?(i)
        ends[-1][1] = @breaks[i][0]
        ends << [@breaks[i][1], nil]
      end
      ends[-1][1] = @right
      ends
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
      @width = sites * rules.template('site_width')
      @layout = RBA::Layout.new
      @layout.dbu = rules.template('dbu')
      @top = @layout.create_cell(name)
      @nets = Hash.new { |hash, key| hash[key] = [] }
      @ports = []
      @labels = {}
      @storage = []
      @layers = {}
    end

    def layer(name)
      @layers[name] ||= begin
        number, datatype = @rules.layer(name)
        @layout.layer(number, datatype)
      end
    end

    def database_units(length)
      (length / @layout.dbu).round
    end

    def box(x1, y1, x2, y2)
      left, right = [x1, x2].minmax
      bottom, top = [y1, y2].minmax
      RBA::Box.new(database_units(left), database_units(bottom), database_units(right), database_units(top))
    end

    def rect(layer_name, x1, y1, x2, y2)
      shape = box(x1, y1, x2, y2)
      @top.shapes(layer(layer_name)).insert(shape)
      shape
    end

    # smallest length on the manufacturing grid that gives a Metal1 area of M1.d
    def area_length(width)
      step = 2 * kit('grid')
      (kit('M1.d') / width / step).ceil * step
    end

    def template(name)
      @rules.template(name)
    end

    def kit(name)
      @rules.kit(name)
    end

    # ------------------------------------------------------------------------
    # Frame: boundary, rails, tap stripes, wells and implants
    # ------------------------------------------------------------------------
    def frame
      width = @width
      height = template('row_height')
      rail = template('rail_width') / 2.0
      tap = template('tap_half_height')
      contact = kit('Cnt.a') / 2.0

      rect('prBoundary', 0, 0, width, height)

      # rails with their tap stripes
      wire('VSS', 0, -rail, width, rail)
      wire('VDD', 0, height - rail, width, height + rail)
      rect('Activ', 0, -tap, width, tap)
      rect('Activ', 0, height - tap, width, height + tap)
      x = template('track_offset_x')
      while x < width
        rect('Cont', x - contact, -contact, x + contact, contact)
        rect('Cont', x - contact, height - contact, x + contact, height + contact)
        x += template('tap_contact_pitch')
      end

      # implants and wells
      implant = template('psd_tap_half_height')
      beyond = template('psd_tap_ext_x')
      rect('pSD', -beyond, -implant, width + beyond, implant)
      rect('pSD', 0, template('pfet_bottom') - kit('pSD.i1'), width, template('psd_top'))
      rect('ThickGateOx', -template('tgo_ext_x'), template('tgo_bottom'),
           width + template('tgo_ext_x'), template('tgo_top'))
      rect('NWell', -template('nwell_ext_x'), template('nwell_bottom'),
           width + template('nwell_ext_x'), template('nwell_top'))

      port('VSS', width / 2.0, 0)
      port('VDD', width / 2.0, height)
    end

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    def columns(origin, gates, contacted)
      Columns.new(@rules, origin, gates, contacted)
    end

    # Activ of one strip over its columns, from bottom to top, in one piece
    # across each break listed in filled
    def diffusion(columns, bottom, top, filled = [])
      columns.pieces(filled).each { |left, right| rect('Activ', left, bottom, right, top) }
    end

    # the NFET and PFET strips over the columns with the gates across both; a
    # break listed in p_filled is drawn through in the PFET strip
    def transistors(columns, p_filled = [])
      diffusion(columns, template('nfet_bottom'), template('nfet_top'))
      diffusion(columns, template('pfet_bottom'), template('pfet_top'), p_filled)
      gates(columns, template('nfet_bottom'), template('pfet_top'))
    end

    # storage-node diffusion of the NFET (:n) or PFET (:p) strip between x1 and x2
    def storage_region(node, strip, x1, x2)
      kind = { n: 'nfet', p: 'pfet' }.fetch(strip)
      storage(node, box(x1, template("#{kind}_bottom"), x2, template("#{kind}_top")))
    end

    # straight gate columns from below the lowest to above the highest Activ
    def gates(columns, bottom, top)
      extension = kit('Gat.c')
      columns.gates.each_index do |i|
        next if columns.gates[i].nil?

        rect('GatPoly', columns.gate_left[i], bottom - extension, columns.gate_right(i), top + extension)
      end
    end

    # contact on Activ or GatPoly, centred at (x, y)
    def contact(x, y)
      half = kit('Cnt.a') / 2.0
      rect('Cont', x - half, y - half, x + half, y + half)
    end

    # Only these tracks keep Cnt.e to full-height NFET and PFET diffusion.
    def gate_contact(columns, i, k)
      low = template('gate_contact_track_min')
      high = template('gate_contact_track_max')
      unless k.between?(low, high)
        raise ArgumentError, "#{@name}: gate contact of #{columns.gates[i]} on track #{k}, outside tracks #{low} to #{high}"
      end
      contact(columns.gate_centre(i), track(k))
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
      endcap = kit('M1.c1')
      bottom, top = [y1, y2].minmax
      wire(net, x - half, bottom - half - endcap, x + half, top + half + endcap)
    end

    # contacts on a node column at the given tracks, joined by a strap that
    # also reaches y where y is given
    def node_strap(net, x, tracks, y = nil)
      tracks.each { |k| contact(x, track(k)) }
      ends = tracks.map { |k| track(k) }
      ends << y if y
      strap(net, x, ends.min, ends.max)
    end

    # The N and P halves of a net meet only through a GatPoly column, so that
    # none of its metal crosses the gate contact tracks between low and high.
    def join_through_gate(net, columns, i, low, high)
      x = columns.gate_centre(i)
      gate_contact(columns, i, low + 1)
      strap(net, x, track(low), track(low + 1))
      gate_contact(columns, i, high - 1)
      strap(net, x, track(high - 1), track(high))
    end

    # signal tracks on which a contact keeps Cnt.c inside diffusion from
    # bottom to top
    def contact_tracks(bottom, top)
      margin = kit('Cnt.a') / 2.0 + kit('Cnt.c')
      (template('signal_track_min')..template('signal_track_max')).select do |k|
        database_units(track(k) - margin) >= database_units(bottom) &&
          database_units(track(k) + margin) <= database_units(top)
      end
    end

    # output node at the left end of both strips, with its pin line on the
    # middle gate contact track out to the gate column of its hold devices
    def output_node(net, columns, hold_column, port_x)
      x = columns.node_centre[0]
      middle = (template('gate_contact_track_min') + template('gate_contact_track_max')) / 2
      tracks = contact_tracks(template('nfet_bottom'), template('nfet_top')) +
               contact_tracks(template('pfet_bottom'), template('pfet_top'))
      node_strap(net, x, tracks)
      gate_contact(columns, hold_column, middle)
      pin_line(net, track(middle), x, columns.gate_centre(hold_column))
      port(net, port_x, track(middle))
    end

    # horizontal line of Metal1 width on a track, with endcaps over contacts
    def line(net, y, x1, x2)
      half = kit('M1.a') / 2.0
      endcap = kit('M1.c1') + kit('Cnt.a') / 2.0
      left, right = [x1, x2].minmax
      wire(net, left - endcap, y - half, right + endcap, y + half)
    end

    # pin line on a track from x1 to x2 that ends with a Via1 landing at
    # both ends, so either end can sit on a vertical track
    def pin_line(net, y, x1, x2)
      half = template('pin_width') / 2.0
      endcap = kit('V1.a') / 2.0 + kit('V1.c1')
      left, right = [x1, x2].minmax
      wire(net, left - endcap, y - half, right + endcap, y + half)
    end

    def track(k)
      k * template('track_pitch')
    end

    def site_centre(k)
      template('track_offset_x') + k * template('site_width')
    end

    # ------------------------------------------------------------------------
    # Ports and storage nodes
    # ------------------------------------------------------------------------
    def port(net, x, y)
      @ports << net unless @ports.include?(net)
      @labels[net] = [x, y]
    end

    def storage(node, shape)
      @storage << [node, shape]
    end

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def finish(out_dir)
      @ports.each do |net|
        region = RBA::Region.new
        @nets[net].each { |shape| region.insert(shape) }
        region.merge.each { |polygon| @top.shapes(layer('Metal1.pin')).insert(polygon) }
        x, y = @labels[net]
        text = RBA::Text.new(net, RBA::Trans.new(database_units(x), database_units(y)))
        @top.shapes(layer('Metal1.text')).insert(text)
      end
      storage_label
      FileUtils.mkdir_p(out_dir)
      gds = File.join(out_dir, "#{@name}.gds")
      options = RBA::SaveLayoutOptions.new
      options.format = 'GDS2'
      @layout.write(gds, options)
      File.write(File.join(out_dir, "#{@name}.storage.yaml"), storage_yaml)
      gds
    end

    # The storage node gets a text but no pin, so that an extraction of a
    # broken cell still names it.
    def storage_label
      node = @rules.storage_node
      return unless @nets.key?(node)

      centre = @nets[node].first.center
      @top.shapes(layer('Metal1.text')).insert(RBA::Text.new(node, RBA::Trans.new(centre.x, centre.y)))
    end

    def storage_yaml
      lines = ["# Generated by layout/#{@name}.rb: storage-node diffusion boxes in um",
               "cell: #{@name}", "size: [#{format('%.3f', @width)}, #{format('%.3f', template('row_height'))}]", 'nodes:']
      lines[-1] = 'nodes: []' if @storage.empty?
      @storage.each do |node, shape|
        corners = [shape.left, shape.bottom, shape.right, shape.top].map { |v| format('%.3f', v * @layout.dbu) }
        lines << "  - {node: #{node}, box: [#{corners.join(', ')}]}"
      end
      lines.join("\n") + "\n"
    end
  end

  # output folder from the command line ($out) or build/gds
  def self.out_dir
    defined?($out) && $out ? $out : File.join(ROOT, 'build', 'gds')
  end
end
