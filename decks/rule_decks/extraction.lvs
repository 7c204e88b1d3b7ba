# Wovix deck extraction

# Read the kit's drawn layers
activ = wovix_input("Activ.drawing")
gatpoly = wovix_input("GatPoly.drawing")
nwell = wovix_input("NWell.drawing")
psd = wovix_input("pSD.drawing")
thick_oxide = wovix_input("ThickGateOx.drawing")
contact = wovix_input("Cont.drawing")
recog_diode = wovix_input("Recog.diode")
metals = WovixLayers::METALS.map { |name| wovix_input("#{name}.drawing") }
vias = WovixLayers::VIAS.map { |name| wovix_input("#{name}.drawing") }

# Markers of devices this deck does not model; a gate under one is unclassified.
foreign = WovixLayers::FOREIGN_MARKERS.map { |name| wovix_input(name) }
  .inject(polygon_layer) { |all, layer| all.join(layer) }

# Substrate: each judged cell's extent outside NWell
substrate = $wovix_judged.map { |name| extent(name) }.inject { |all, box| all.join(box) }
substrate = substrate.not(nwell)

# Split Activ by implant
pactiv = activ.and(psd)
nactiv = activ.not(psd)

# Classify gates
gate = gatpoly.and(activ)
ngate = gate.not(psd).not(nwell).not(foreign)
pgate = gate.and(psd).and(nwell).not(foreign)
ngate_lv = ngate.not(thick_oxide)
ngate_hv = ngate.and(thick_oxide)
pgate_lv = pgate.not(thick_oxide)
pgate_hv = pgate.and(thick_oxide)
unclassified_gate = gate.not(ngate).not(pgate)

# Find source and drain
nsd = nactiv.not(nwell).interacting(ngate).not(gate)
psd_fet = pactiv.and(nwell).interacting(pgate).not(gate)

# Find ties and antenna diodes
ntie = nactiv.and(nwell).not(gatpoly).not(recog_diode)
ptie = pactiv.not(nwell).not(gatpoly).not(recog_diode)
dantenna_n = nactiv.not(nwell).and(recog_diode).not(gatpoly)
dpantenna_p = pactiv.and(nwell).and(recog_diode).not(gatpoly)

# Find source and drain butted against a tie; the silicide joins them unless blocked.
salicide_block = wovix_input("SalBlock.drawing")
nsd_butt = nsd.edges.and(ptie.edges).extended(:in => 1.nm, :out => 1.nm).not(salicide_block)
psd_butt = psd_fet.edges.and(ntie.edges).extended(:in => 1.nm, :out => 1.nm).not(salicide_block)

# Find Activ and GatPoly of no device or tie
assigned = gate.join(nsd).join(psd_fet).join(ntie).join(ptie).join(dantenna_n).join(dpantenna_p)
unassigned_activ = activ.not(assigned)
unassigned_gatpoly = gatpoly.not_interacting(activ)

# Extract MOS devices under the kit's names
extract_devices(mos4("sg13_lv_nmos"), { "SD" => nsd, "G" => ngate_lv, "tG" => gatpoly, "W" => substrate })
extract_devices(mos4("sg13_hv_nmos"), { "SD" => nsd, "G" => ngate_hv, "tG" => gatpoly, "W" => substrate })
extract_devices(mos4("sg13_lv_pmos"), { "SD" => psd_fet, "G" => pgate_lv, "tG" => gatpoly, "W" => nwell })
extract_devices(mos4("sg13_hv_pmos"), { "SD" => psd_fet, "G" => pgate_hv, "tG" => gatpoly, "W" => nwell })

# Extract antenna diodes as the kit's CDL names them (anode first)
extract_devices(diode("dantenna"), { "P" => substrate, "N" => dantenna_n, "tP" => substrate, "tN" => dantenna_n })
extract_devices(diode("dpantenna"), { "P" => dpantenna_p, "N" => nwell, "tP" => dpantenna_p, "tN" => nwell })

# Connect front end
connect(gatpoly, contact)
connect(nsd, contact)
connect(psd_fet, contact)
connect(ntie, contact)
connect(ptie, contact)
connect(dantenna_n, contact)
connect(dpantenna_p, contact)
connect(ntie, nwell)
connect(ptie, substrate)
connect(nsd, nsd_butt)
connect(nsd_butt, ptie)
connect(psd_fet, psd_butt)
connect(psd_butt, ntie)

# Connect metal stack
connect(contact, metals[0])
vias.each_with_index do |via, index|
  connect(metals[index], via)
  connect(via, metals[index + 1])
end

# Attach labels
WovixLayers::METALS.each_with_index do |name, index|
  WovixLayers::LABEL_PURPOSES.each do |purpose|
    texts = wovix_labels("#{name}.#{purpose}")
    connect(metals[index], texts) if texts
  end
end

# Keep flat copies for WO.EXT
$wovix_regions = {
  "unclassified_gate" => wovix_flat(unclassified_gate),
  "unassigned_activ" => wovix_flat(unassigned_activ),
  "unassigned_gatpoly" => wovix_flat(unassigned_gatpoly),
  "psd" => wovix_flat(psd),
  "nwell" => wovix_flat(nwell),
  "foreign" => wovix_flat(foreign),
}
