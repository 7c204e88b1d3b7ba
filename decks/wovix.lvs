# Wovix deck runner

# %include rule_decks/common.lvs

$wovix_summary = []
$wovix_cells = {}
# The -rd names this deck reads
WOVIX_OPTIONS = ["input", "topcell", "report", "summary", "supplies", "schematic", "netlist", "lyp"]

# Write the summary and stop
def wovix_finish(status)
  $wovix_summary << "status #{status}"
  if $summary && !$summary.strip.empty? && File.directory?(File.dirname(File.expand_path($summary)))
    begin
      File.write($summary, $wovix_summary.join("\n") + "\n")
    rescue SystemCallError => error
      STDERR.puts "wovix.lvs: cannot write the summary #{$summary}: #{error.message}"
      status = 2
    end
  end
  exit(status)
end

# Names given with -rd, from this process's command line
def wovix_rd_names
  words = File.read("/proc/self/cmdline").split("\0")
  words.each_cons(2).select { |flag, _| flag == "-rd" }.map { |_, word| word.split("=", 2)[0] }
rescue SystemCallError => error
  raise WovixAbort, "cannot read the command line for its -rd names: #{error.message}"
end

def wovix_cell_status(name, status)
  $wovix_cells[name][:status] = [$wovix_cells[name][:status], status].max
end

begin
  # Refuse -rd names this deck does not read
  wovix_rd_names.each do |name|
    next if WOVIX_OPTIONS.include?(name)
    raise WovixAbort, "unknown -rd #{name}= (the deck reads -rd #{WOVIX_OPTIONS.join(', ')})"
  end

  # Check inputs
  { "input" => $input, "topcell" => $topcell, "report" => $report, "summary" => $summary }.each do |key, value|
    raise WovixAbort, "missing input -rd #{key}=" if value.nil? || value.to_s.strip.empty?
  end
  # Check that each output's folder exists
  { "summary" => $summary, "report" => $report, "netlist" => $netlist }.each do |key, path|
    next if path.nil? || path.strip.empty?
    folder = File.dirname(File.expand_path(path))
    raise WovixAbort, "-rd #{key}=#{path}: the folder #{folder} does not exist" unless File.directory?(folder)
  end
  inputs = $input.split(",").map(&:strip).reject(&:empty?)
  inputs.each { |path| raise WovixAbort, "input #{path} not found" unless File.file?(path) }
  supplies = ($supplies || "VDD,VSS").split(",").map(&:strip)
  raise WovixAbort, "supplies must name two nets (VDD,VSS), not #{$supplies}" unless supplies.size == 2
  pdk_root = ENV["PDK_ROOT"] || "/opt/pdk"
  lyp = $lyp || File.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
  $wovix_layers = WovixLayers.read(lyp)
  $wovix_work = File.dirname(File.expand_path($summary))
  $wovix_summary << "input #{$input}"
  $wovix_summary << "layers #{lyp}"

  # Read the layouts into one; a cell name in two files would merge two cells.
  layout = RBA::Layout.new
  owners = {}
  inputs.each do |path|
    single = inputs.size == 1 ? layout : RBA::Layout.new
    begin
      single.read(path)
      layout.read(path) unless single == layout
    rescue RuntimeError => error
      raise WovixAbort, "input #{path} cannot be read: #{error.message.lines.first.strip}"
    end
    raise WovixAbort, "input #{path} holds no cell" if single.top_cells.empty?
    single.each_cell do |cell|
      raise WovixAbort, "cell #{cell.name} is in both #{owners[cell.name]} and #{path}" if owners[cell.name]
      owners[cell.name] = path
    end
  end

  # Pick the judged cells
  if $topcell.strip == "all"
    $wovix_judged = layout.top_cells.map(&:name).sort
  else
    $wovix_judged = $topcell.split(",").map(&:strip).reject(&:empty?).uniq
  end
  $wovix_judged.each do |name|
    raise WovixAbort, "top cell #{name} is not in #{inputs.join(',')}" unless layout.cell(name)
  end
  raise WovixAbort, "no top cell named in -rd topcell=" if $wovix_judged.empty?
  # Refuse glob characters, since extent() takes a cell name as a pattern
  $wovix_judged.each do |name|
    raise WovixAbort, "cell name #{name} holds a pattern character (*?[]{})" if name =~ /[*?\[\]{}]/
  end
  $wovix_judged.each { |name| $wovix_cells[name] = { status: 0, lines: [] } }

  # Read the schematic before judging; each judged cell needs its subcircuit
  if $schematic && !$schematic.strip.empty?
    schematics = $schematic.split(",").map(&:strip).reject(&:empty?)
    reference = wovix_read_netlist(schematics)
    missing = $wovix_judged.reject { |name| reference.circuit_by_name(name) }
    unless missing.empty?
      raise WovixAbort, "schematic #{schematics.join(',')} has no subcircuit #{missing.join(', ')}"
    end
  end

  # Refuse layers the kit does not name
  named = $wovix_layers.values.to_set
  layout.layer_indexes.each do |index|
    info = layout.get_info(index)
    $wovix_judged.each do |name|
      next if layout.begin_shapes(layout.cell(name), index).at_end?
      unless named.include?([info.layer, info.datatype])
        raise WovixAbort, "cell #{name} has shapes on layer #{info}, which the kit's layer properties do not name"
      end
    end
  end

  # Place the judged cells apart under one wrapper
  wrapper_name = "WOVIX_JUDGED"
  wrapper_name += "_" while layout.cell(wrapper_name)
  wrapper = layout.create_cell(wrapper_name)
  gap = (5.0 / layout.dbu).round
  x = 0
  $wovix_offsets = {}
  $wovix_judged.each do |name|
    cell = layout.cell(name)
    box = cell.bbox
    # Place an empty cell too; it holds nothing to judge
    shift = box.empty? ? RBA::Trans.new(x, 0) : RBA::Trans.new(x - box.left, -box.bottom)
    wrapper.insert(RBA::CellInstArray.new(cell.cell_index, shift))
    $wovix_offsets[name] = [shift, box.transformed(shift)]
    x += (box.empty? ? 0 : box.width) + gap
  end

  # Read kit layers by name
  def wovix_input(name)
    source_layer = $wovix_layers[name]
    raise WovixAbort, "the kit's layer properties do not name #{name}" unless source_layer
    input(*source_layer)
  end

  def wovix_labels(name)
    source_layer = $wovix_layers[name]
    source_layer ? labels(*source_layer) : nil
  end

  # Flatten a layer before extraction, which leaves the layers it reads empty
  def wovix_flat(layer)
    layer.data.dup.flatten
  end

  # Set up one thread, deep mode
  source(wrapper)
  deep
  threads(1)
  verbose(false)

  # %include rule_decks/extraction.lvs

  extracted = netlist
  dbu = layout.dbu

  # Find the cell that holds a flat shape
  def wovix_owner(box)
    center = box.center
    $wovix_offsets.each { |name, (shift, placed)| return [name, shift] if placed.contains?(center) }
    raise WovixAbort, "a finding at #{box} lies in no judged cell"
  end

  # Make pins of labelled nets
  $wovix_judged.each do |name|
    circuit = extracted.circuit_by_name(name)
    unless circuit
      circuit = RBA::Circuit.new
      circuit.name = name
      extracted.add(circuit)
    end
    circuit.each_net do |net|
      next if net.name.to_s.empty? || net.pin_count > 0
      pin = circuit.create_pin(net.name)
      circuit.connect_pin(pin, net)
    end
  end

  # Find nets that touch only bulk terminals
  def wovix_bulk_kinds(net, top)
    return nil if !net.name.to_s.empty? && top
    return nil if top && net.pin_count > 0
    kinds = Set.new
    net.each_terminal do |terminal|
      device = terminal.device
      return nil unless device.device_class.is_a?(RBA::DeviceClassMOS4Transistor)
      return nil unless terminal.terminal_id == device.device_class.terminal_id("B")
      kinds << (device.device_class.name.include?("pmos") ? :pmos : :nmos)
    end
    net.each_subcircuit_pin do |reference|
      child = reference.subcircuit.circuit_ref
      child_net = child.net_for_pin(reference.pin_id)
      return nil unless child_net
      child_kinds = wovix_bulk_kinds(child_net, false)
      return nil unless child_kinds
      kinds.merge(child_kinds)
    end
    kinds.empty? ? nil : kinds
  end

  # Join untied wells to the cell's supplies (DR-26)
  $wovix_joins = []
  $wovix_judged.each do |name|
    circuit = extracted.circuit_by_name(name)
    untied = []
    circuit.each_net { |net| kinds = wovix_bulk_kinds(net, true); untied << [net, kinds] if kinds }
    untied.each do |net, kinds|
      if kinds.size != 1
        $wovix_cells[name][:lines] << "error #{name}: net #{net.expanded_name} is the bulk of both NMOS and PMOS devices"
        wovix_cell_status(name, 2)
        next
      end
      well, supply = kinds.first == :pmos ? ["NWell", supplies[0]] : ["substrate", supplies[1]]
      # Keep the well's shapes for its marker, in the cell's own coordinates
      shapes = l2n_data.shapes_of_net(net, (kinds.first == :pmos ? nwell : substrate).data, true)
      supply_net = circuit.net_by_name(supply)
      unless supply_net
        $wovix_cells[name][:lines] << "error #{name}: #{well} with no tie and no net #{supply} to join it to"
        wovix_cell_status(name, 2)
        next
      end
      count = net.terminal_count
      circuit.join_nets(supply_net, net)
      $wovix_cells[name][:lines] << "join #{name} #{well} with no tie -> #{supply} (bulk of #{count} #{kinds.first.to_s.upcase})"
      $wovix_joins << [name, well, supply, shapes]
    end
  end

  # Report database
  rdb = RBA::ReportDatabase.new("wovix")
  rdb.generator = "decks/wovix.lvs"
  rdb.original_file = $input
  rdb.top_cell_name = $wovix_judged.size == 1 ? $wovix_judged[0] : wrapper_name
  rdb_cells = {}
  $wovix_judged.each { |name| rdb_cells[name] = rdb.create_cell(name) }
  categories = {}
  categories["WO.EXT"] = rdb.create_category("WO.EXT")
  categories["WO.EXT"].description = "shapes the extraction cannot classify: a gate of no known device, Activ or GatPoly of no device or tie"
  categories["join"] = rdb.create_category("join")
  categories["join"].description = "information: a well or substrate with no tie, joined to the cell's supply (DR-26)"
  $wovix_counts = { "WO.EXT" => 0 }

  # WO.EXT: unclassified gates and unassigned Activ and GatPoly
  regions = $wovix_regions
  flat_nwell = regions["nwell"]
  flat_psd = regions["psd"]
  flat_foreign = regions["foreign"]
  [["unclassified_gate", "gate of no known device"],
   ["unassigned_activ", "Activ of no device or tie"],
   ["unassigned_gatpoly", "GatPoly over no Activ"]].each do |key, what|
    regions[key].each do |polygon|
      name, shift = wovix_owner(polygon.bbox)
      probe = RBA::Region.new(polygon)
      in_nwell = !(probe & flat_nwell).is_empty?
      in_psd = !(probe & flat_psd).is_empty?
      under_marker = !(probe & flat_foreign).is_empty?
      cause = if key == "unassigned_gatpoly"
        "no channel"
      elsif under_marker
        "under a marker of another device kind"
      elsif in_nwell && !in_psd
        "in NWell with no pSD"
      elsif in_psd && !in_nwell
        "pSD outside NWell"
      elsif key == "unassigned_activ"
        in_nwell ? "pSD Activ in NWell with no gate" : "Activ outside NWell with no pSD and no gate"
      else
        "partly in NWell or pSD"
      end
      local = polygon.transformed(shift.inverted).to_dtype(dbu)
      box = local.bbox
      text = format("%s: %s (%.3f, %.3f; %.3f, %.3f) um", what, cause, box.left, box.bottom, box.right, box.top)
      item = rdb.create_item(rdb_cells[name].rdb_id, categories["WO.EXT"].rdb_id)
      item.add_value(local)
      item.add_value(text)
      $wovix_cells[name][:lines] << "WO.EXT #{name} #{text}"
      $wovix_cells[name][:ext] = ($wovix_cells[name][:ext] || 0) + 1
      $wovix_counts["WO.EXT"] += 1
      wovix_cell_status(name, 1)
    end
  end

  # Mark each join at its well
  $wovix_joins.each do |name, well, supply, shapes|
    item = rdb.create_item(rdb_cells[name].rdb_id, categories["join"].rdb_id)
    shapes.merged.each { |polygon| item.add_value(polygon.to_dtype(dbu)) }
    item.add_value("#{well} with no tie joined to #{supply}")
  end

  # Compare with the schematic
  extracted.combine_devices
  extracted.each_circuit { |circuit| circuit.purge_nets_keep_pins }
  if reference
    reference.combine_devices
    wovix_tolerances(extracted)
    wovix_tolerances(reference)
    categories["compare"] = rdb.create_category("compare")
    categories["compare"].description = "the extracted netlist against the schematic (KLayout netlist compare)"
    $wovix_counts["compare"] = 0
    xref = RBA::NetlistCrossReference.new
    comparer = RBA::NetlistComparer.new
    comparer.compare(extracted, reference, xref)
    pairs = {}
    xref.each_circuit_pair { |pair| pairs[pair.first.name] = pair if pair.first }
    $wovix_judged.each do |name|
      circuit = extracted.circuit_by_name(name)
      devices = circuit.each_device.count
      nets = circuit.each_net.count { |net| net.terminal_count > 0 }
      pair = pairs[name]
      # Pair pins by name too; the comparer pairs them by topology alone.
      causes = if !pair || !pair.second
        ["not compared"]
      else
        wovix_pin_causes(xref, pair)
      end
      matched = [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(pair&.status)
      if matched && causes.empty?
        $wovix_cells[name][:lines] << "compare #{name} match devices #{devices} nets #{nets}"
        next
      end
      causes += wovix_mismatch_cause(xref, pair) if pair && pair.second && !matched
      causes << "circuits differ with no pin, device or net named" if causes.empty?
      $wovix_cells[name][:lines] << "compare #{name} mismatch devices #{devices} nets #{nets}: #{causes.join('; ')}"
      item = rdb.create_item(rdb_cells[name].rdb_id, categories["compare"].rdb_id)
      item.add_value(causes.join("; "))
      $wovix_counts["compare"] += 1
      wovix_cell_status(name, 1)
    end
  end

  # Write the extracted netlist
  if $netlist && !$netlist.strip.empty?
    writer = RBA::NetlistSpiceWriter.new
    writer.use_net_names = true
    extracted.write($netlist, writer, "extracted by decks/wovix.lvs from #{$input}")
  end

  rdb.save($report)

  # Summarise per cell and per rule
  $wovix_judged.each do |name|
    cell = $wovix_cells[name]
    $wovix_summary.concat(cell[:lines])
    $wovix_summary << "cell #{name} status #{cell[:status]} WO.EXT #{cell[:ext] || 0}"
  end
  $wovix_counts.each { |rule, count| $wovix_summary << "count #{rule} #{count}" }
  $wovix_summary << "joins #{$wovix_joins.size}"
  wovix_finish($wovix_cells.values.map { |cell| cell[:status] }.max)
rescue WovixAbort => error
  $wovix_summary << "error #{error.message}"
  STDERR.puts "wovix.lvs: #{error.message}"
  wovix_finish(2)
rescue SystemExit
  raise
rescue Exception => error
  $wovix_summary << "error deck crashed: #{error.class}: #{error.message.lines.first.to_s.strip}"
  STDERR.puts "wovix.lvs: deck crashed: #{error.class}: #{error.message}"
  STDERR.puts error.backtrace.first(5).join("\n")
  wovix_finish(2)
end
