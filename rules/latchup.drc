# Corvane latch-up rules LU1 to LU5
#
#   klayout -b -r rules/latchup.drc -rd input=CELL.gds [-rd topcell=NAME] [-rd report=FILE.lyrdb] \
#       $(python -m corvane.template rd)
#
# Any marker, a missing or unreadable input and a missing or non-numeric number raise an error,
# so klayout exits non-zero.

NUMBERS = %w(ring_width n_to_p_min height nwell_bottom nwell_top nwell_side
             psd_band_low psd_band_high psd_column psd_middle_low psd_middle_high
             psd_window_low psd_window_high psd_window_inset)

# -rd name=value arrives as the Ruby global $name
def rd(name)
  eval("$#{name}")
end

def number(name)
  text = rd(name)
  text.nil? && raise("latchup: variable '#{name}' missing (-rd #{name}=...)")
  begin
    Float(text)
  rescue ArgumentError, TypeError
    raise("latchup: variable '#{name}' is not a number: '#{text}'")
  end
end

t = {}
NUMBERS.each { |name| t[name] = number(name) }

rd("input") || raise("latchup: no input (-rd input=FILE.gds)")
gds = File.expand_path(rd("input"))
File.file?(gds) || raise("latchup: input #{gds} is missing")
File.size(gds) > 0 || raise("latchup: input #{gds} is empty")

rd("topcell") ? source(gds, rd("topcell")) : source(gds)
name = source.cell_name
tops = source.layout.top_cells.size
tops == 1 || raise("latchup: #{gds} holds #{tops} top cells, expected one")
report_file = rd("report")
report("Corvane latch-up rules on #{name}", File.expand_path(report_file)) if report_file

deep

# layers, by the kit's names
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)
text = labels(8, 25)
boundary = input(189, 4)

# classify Activ
ptap = activ & psd - nwell              # P+ tie Activ: the ring around the NMOS
ntap = (activ - psd) & nwell            # N+ tie Activ: the ring around the PMOS
ngate = gatpoly & (activ - psd - nwell)  # NMOS gate
pgate = gatpoly & (activ & psd & nwell)  # PMOS gate

# A ring counts as tied when it holds a Cont inside a Metal1 shape that carries the rail's label.
vss_metal = metal1.interacting(text.texts("VSS"))
vdd_metal = metal1.interacting(text.texts("VDD"))
ptap_tied = ptap.interacting(cont.inside(vss_metal))
ntap_tied = ntap.interacting(cont.inside(vdd_metal))

# LU1: every NMOS gate inside a closed P+ ring of ring_width, tied to VSS
p_holes = ptap.holes
lu1 = {
  "open" => ngate.not_inside(p_holes),
  "untied" => ngate.inside(p_holes).not_inside(ptap_tied.holes),
  "narrow" => ptap.width(t["ring_width"], euclidian).polygons,
}
# LU2: every PMOS gate inside a closed N+ ring (Activ in NWell without pSD) of ring_width, tied to VDD
n_holes = ntap.holes
lu2 = {
  "open" => pgate.not_inside(n_holes),
  "untied" => pgate.inside(n_holes).not_inside(ntap_tied.holes),
  "narrow" => ntap.width(t["ring_width"], euclidian).polygons,
}
# LU3: NMOS Activ and PMOS Activ at least n_to_p_min apart
n_device = (activ - psd - nwell).interacting(ngate)
p_device = (activ & psd & nwell).interacting(pgate)
lu3 = {
  "near" => n_device.separation(p_device, t["n_to_p_min"], euclidian).polygons,
  "touching" => n_device.interacting(p_device),
}
# LU5: no GatPoly over ring Activ
lu5 = { "over ring" => gatpoly & (ptap + ntap) }

# LU4: NWell and the pSD frame and window at the template's positions, in a row cell
box = boundary.bbox
width = box.width
if boundary.is_empty? || box.left.abs > 1e-6 || box.bottom.abs > 1e-6 || (box.top - t["height"]).abs > 1e-6
  raise("latchup: #{name} is not a row cell: its prBoundary is #{box.to_s}, expected x 0 and y 0 to #{t['height']} um")
end
def rect(x1, y1, x2, y2)
  polygon_layer.tap { |l| l.insert(RBA::DBox::new(x1, y1, x2, y2)) }
end
col = t["psd_column"]
inset = t["psd_window_inset"]
nwell_box = rect(-t["nwell_side"], t["nwell_bottom"], width + t["nwell_side"], t["nwell_top"])
frame = rect(-col, t["psd_band_low"], width + col, t["psd_band_high"]) +
        rect(-col, t["psd_middle_low"], width + col, t["psd_middle_high"]) +
        rect(-col, t["psd_band_low"], col, t["psd_middle_high"]) +
        rect(width - col, t["psd_band_low"], width + col, t["psd_middle_high"])
window = rect(inset, t["psd_window_low"], width - inset, t["psd_window_high"])
nmos_window = rect(col, t["psd_band_high"], width - col, t["psd_middle_low"])
lu4 = {
  "nwell" => nwell ^ nwell_box,
  "frame open" => frame - psd,
  "psd outside" => psd - frame - window - nmos_window,
}

rules = [["LU1", lu1, "NMOS gate in a closed P+ ring of #{t['ring_width']} um tied to VSS"],
         ["LU2", lu2, "PMOS gate in a closed N+ ring of #{t['ring_width']} um tied to VDD"],
         ["LU3", lu3, "NMOS and PMOS Activ at least #{t['n_to_p_min']} um apart"],
         ["LU4", lu4, "NWell, pSD frame and window at the template's positions"],
         ["LU5", lu5, "no GatPoly over ring Activ"]]
failed = []

# count and report
rules.each do |rule, parts, about|
  total = 0
  detail = parts.collect do |part, markers|
    n = markers.count
    total += n
    markers.output("#{rule} #{part}", "#{rule}: #{about} (#{part})") if report_file
    "#{part} #{n}"
  end
  verdict = total == 0 ? "pass" : "FAIL"
  failed << rule if total > 0
  puts "#{rule} #{verdict} #{name}: markers #{total} (#{detail.join(', ')}); #{about}"
end
puts "rings closed in #{name}: P+ #{p_holes.count} N+ #{n_holes.count}"
if failed.empty?
  puts "latchup PASS #{name}"
else
  raise("latchup FAIL #{name}: #{failed.join(' ')}")
end
