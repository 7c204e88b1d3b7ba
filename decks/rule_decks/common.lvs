# Wovix deck common parts

require 'rexml/document'
require 'set'

# Stop with exit 2 and a cause
class WovixAbort < StandardError
end

# Kit layer names read from sg13g2.lyp
module WovixLayers
  METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
  VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
  LABEL_PURPOSES = ["text", "label", "pin"]
  # Markers of resistors, bipolars, ESD, inductors and other devices the kit's own LVS keeps
  # apart from its MOS gates.
  FOREIGN_MARKERS = ["PolyRes.drawing", "RES.drawing", "SalBlock.drawing", "EXTBlock.drawing",
                     "nSD.drawing", "nSD.block", "PWell.block", "Recog.diode", "Recog.esd",
                     "TRANS.drawing", "EmWind.drawing", "EmWiHV.drawing", "IND.drawing",
                     "Substrate.drawing", "Activ.mask"]

  def self.read(path)
    raise WovixAbort, "layer properties #{path} not found" unless File.file?(path)
    begin
      document = REXML::Document.new(File.read(path))
    rescue REXML::ParseException => error
      raise WovixAbort, "layer properties #{path} cannot be read: #{error.message.lines.first}"
    end
    names = {}
    document.elements.each("//properties") do |entry|
      name = entry.elements["name"]&.text
      source = entry.elements["source"]&.text
      next unless name && source && source =~ /\A\s*(\d+)\/(\d+)/
      names[name] = [$1.to_i, $2.to_i]
    end
    raise WovixAbort, "layer properties #{path} name no layer" if names.empty?
    names
  end
end

# Kit SPICE and CDL devices as KLayout devices
class WovixSpiceReader < RBA::NetlistSpiceReaderDelegate
  MOS = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]
  DIODES = ["dantenna", "dpantenna"]

  def wants_subcircuit(name)
    (MOS + DIODES).include?(name.downcase)
  end

  # Keep one class per model; the netlist's own lookup misses classes made while reading.
  def start(netlist)
    @netlist = netlist
    @classes = {}
  end

  def device_class(model, kind)
    return @classes[model] if @classes[model]
    created = kind.new
    created.name = model
    @netlist.add(created)
    @classes[model] = created
  end

  def element(circuit, element, name, model, value, nets, parameters)
    model = model.to_s.downcase
    multiplier = parameters["M"] || 1.0
    if MOS.include?(model) && ["M", "X"].include?(element)
      error("#{element}#{name}: #{model} needs 4 nets") unless nets.size == 4
      error("#{element}#{name}: W and L are required") unless parameters["W"] && parameters["L"]
      device = circuit.create_device(device_class(model, RBA::DeviceClassMOS4Transistor), name)
      ["D", "G", "S", "B"].each_with_index { |terminal, index| device.connect_terminal(terminal, nets[index]) }
      # W is the total over fingers (ng), as the kit's CDL writes it
      device.set_parameter("W", parameters["W"] * 1e6 * multiplier)
      device.set_parameter("L", parameters["L"] * 1e6)
      return true
    end
    if DIODES.include?(model) && ["D", "X"].include?(element)
      error("#{element}#{name}: #{model} needs 2 nets") unless nets.size == 2
      error("#{element}#{name}: a and p are required") unless parameters["A"] && parameters["P"]
      device = circuit.create_device(device_class(model, RBA::DeviceClassDiode), name)
      device.connect_terminal("A", nets[0])
      device.connect_terminal("C", nets[1])
      device.set_parameter("A", parameters["A"] * 1e12 * multiplier)
      device.set_parameter("P", parameters["P"] * 1e6 * multiplier)
      return true
    end
    error("#{element}#{name}: element or model #{model} is not a kit device this deck reads")
  end
end

# Read a netlist with the kit's devices
def wovix_read_netlist(paths)
  paths.each { |path| raise WovixAbort, "schematic #{path} not found" unless File.file?(path) }
  netlist = RBA::Netlist.new
  reader = RBA::NetlistSpiceReader.new(WovixSpiceReader.new)
  path = paths[0]
  if paths.size > 1
    # Join several files through one file of .include lines, each path quoted, since the
    # reader takes a "-" in a bare path (ihp-sg13g2) for an operator
    path = File.join($wovix_work, "schematics.spice")
    File.write(path, "* schematics joined by decks/wovix.lvs\n" +
                     paths.map { |each| ".include \"#{File.expand_path(each)}\"\n" }.join)
  end
  # Catch the reader's warnings, which KLayout prints on standard output.
  warnings = wovix_capture_stdout { netlist.read(path, reader) }
  warnings = warnings.lines.map(&:strip).select { |line| line.start_with?("Warning") }
  unless warnings.empty?
    raise WovixAbort, "schematic #{paths.join(',')} has a line the reader ignores: #{warnings.first}"
  end
  raise WovixAbort, "schematic #{paths.join(',')} holds no subcircuit" if netlist.each_circuit.count == 0
  netlist
rescue RuntimeError => error
  raise WovixAbort, "schematic #{paths.join(',')} cannot be read: #{error.message.lines.first.strip}"
end

# Run a block with standard output in a file; return what it printed
def wovix_capture_stdout
  saved = STDOUT.dup
  capture = File.open(File.join($wovix_work, "reader.out"), "w+")
  STDOUT.flush
  STDOUT.reopen(capture)
  begin
    yield
  ensure
    STDOUT.flush
    STDOUT.reopen(saved)
    saved.close
  end
  capture.rewind
  text = capture.read
  capture.close
  text
end

# Compare tolerances: half a database unit
def wovix_tolerances(netlist)
  netlist.each_device_class do |device_class|
    if device_class.is_a?(RBA::DeviceClassMOS4Transistor)
      device_class.equal_parameters =
        RBA::EqualDeviceParameters.new(device_class.parameter_id("W"), 0.0005, 0.0) +
        RBA::EqualDeviceParameters.new(device_class.parameter_id("L"), 0.0005, 0.0)
    elsif device_class.is_a?(RBA::DeviceClassDiode)
      device_class.equal_parameters =
        RBA::EqualDeviceParameters.new(device_class.parameter_id("A"), 0.0001, 0.0) +
        RBA::EqualDeviceParameters.new(device_class.parameter_id("P"), 0.0005, 0.0)
    end
  end
end

# Describe one device
def wovix_device_text(device)
  return "none" unless device
  parameters = device.device_class.parameter_definitions
    .select { |definition| definition.is_primary? }
    .map { |definition| format("%s=%.4g", definition.name, device.parameter(definition.id)) }
  "#{device.expanded_name} #{device.device_class.name} #{parameters.join(' ')}"
end

# Name pins paired under other names, or not paired
def wovix_pin_causes(xref, pair)
  causes, layout_alone, schematic_alone = [], [], []
  xref.each_pin_pair(pair) do |pins|
    if !pins.first
      schematic_alone << pins.second
    elsif !pins.second
      layout_alone << pins.first
    elsif pins.first.name.upcase != pins.second.name.upcase
      causes << "layout pin #{pins.first.name} against schematic pin #{pins.second.name}"
    end
  end
  # Pair by name the pins of nets that reach no device, which the comparer leaves alone
  idle = lambda do |circuit, pin|
    net = circuit.net_for_pin(pin.id)
    net.nil? || net.terminal_count + net.subcircuit_pin_count == 0
  end
  layout_alone.dup.each do |pin|
    partner = schematic_alone.find { |other| other.name.upcase == pin.name.upcase }
    next unless partner && idle.call(pair.first, pin) && idle.call(pair.second, partner)
    layout_alone.delete(pin)
    schematic_alone.delete(partner)
  end
  schematic_alone.each { |pin| causes << "schematic pin #{pin.name} has no layout pin" }
  layout_alone.each do |pin|
    twin = pair.first.each_pin.any? { |other| other.id != pin.id && other.name.upcase == pin.name.upcase }
    causes << (twin ? "layout pin #{pin.name} is a second net labelled #{pin.name}, with no schematic pin" :
                      "layout pin #{pin.name} has no schematic pin")
  end
  causes
end

# Name what differs in one circuit pair
def wovix_mismatch_cause(xref, pair)
  causes = []
  xref.each_device_pair(pair) do |devices|
    next if devices.status == RBA::NetlistCrossReference::Match
    if !devices.first
      causes << "schematic device #{wovix_device_text(devices.second)} has no layout device"
    elsif !devices.second
      causes << "layout device #{wovix_device_text(devices.first)} has no schematic device"
    else
      causes << "layout #{wovix_device_text(devices.first)} against schematic #{wovix_device_text(devices.second)}"
    end
  end
  xref.each_net_pair(pair) do |nets|
    next if [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(nets.status)
    first = nets.first ? nets.first.expanded_name : "none"
    second = nets.second ? nets.second.expanded_name : "none"
    causes << "net #{first} (layout) against #{second} (schematic)"
  end
  causes
end
