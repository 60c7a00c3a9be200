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

# Pick the named cell, or the only top cell.
rd("topcell") ? source(gds, rd("topcell")) : source(gds)
name = source.cell_name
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

# require a row cell
box = boundary.bbox
width = box.width
if boundary.is_empty? || box.left.abs > 1e-6 || box.bottom.abs > 1e-6 || (box.top - t["height"]).abs > 1e-6
  raise("latchup: #{name} is not a row cell: its prBoundary is #{box.to_s}, expected x 0 and y 0 to #{t['height']} um")
end
def rect(x1, y1, x2, y2)
  polygon_layer.tap { |l| l.insert(RBA::DBox::new(x1, y1, x2, y2)) }
end

# classify Activ
ptap = activ & psd - nwell      # P+ tie: the ring around the NMOS
ntap = (activ - psd) & nwell    # N+ tie: the ring around the PMOS
ndiff = activ - psd - nwell     # NMOS source, drain and any other N+ junction in the substrate
pdiff = activ & psd & nwell     # PMOS source, drain and any other P+ junction in NWell

# A rail is Metal1 that carries the rail's label and runs along the whole bottom or top edge.
# A label on a stray Metal1 island therefore ties nothing.
edge = 0.001
vss_reach = metal1.interacting(text.texts("VSS")).covering(rect(0, -edge, width, edge))
vdd_reach = metal1.interacting(text.texts("VDD")).covering(rect(0, t["height"] - edge, width, t["height"] + edge))

# Merging joins Metal1 that meets a rail only at a corner point, and such a joint must not tie a ring.
# Find the rails again on Metal1 shrunk by 1 nm and grow them back, then tie rings to these alone.
metal1_core = metal1.sized(-0.001)
vss_rail = metal1_core.interacting(text.texts("VSS")).covering(rect(edge, -edge, width - edge, edge)).sized(0.001)
vdd_rail = metal1_core.interacting(text.texts("VDD"))
                      .covering(rect(edge, t["height"] - edge, width - edge, t["height"] + edge)).sized(0.001)

# A Cont ties a ring only when it lies wholly on the tie Activ and wholly under the rail.
# Any overlap with the tie and with Metal1 that reaches the other rail, even at a corner point, shorts them.
p_cont = cont.overlapping(ptap)
n_cont = cont.overlapping(ntap)
ptap_tied = ptap.interacting(cont.inside(ptap).inside(vss_rail))
ntap_tied = ntap.interacting(cont.inside(ntap).inside(vdd_rail))

# Shrink the tie by 1 nm, so that a ring closed only at a corner point counts as open
# and tie Activ that meets the ring only at a corner point is not part of it.
def core(tie)
  tie.sized(-0.001)
end

def closed(tie)
  core(tie).holes.sized(-0.001)
end

# Tie Activ left inside a ring's hole, not joined to the ring, is a drain or finger drawn with the
# tie implant. A butted source stays joined to the ring across the pSD edge and is not an island.
def islands(tie)
  inner = core(tie)
  inner.inside(inner.holes).sized(0.001)
end

# A ring is narrow where a band of ring_width around its hole is not all tie Activ.
def narrow(tie, holes, w)
  holes.sized(w) - holes - tie
end

# LU1: every N+ junction in the substrate inside a closed P+ ring of ring_width, tied to VSS
p_holes = closed(ptap)
lu1 = {
  "open" => ndiff.not_inside(p_holes),
  "untied" => ndiff.inside(p_holes).not_inside(closed(ptap_tied)),
  "narrow" => narrow(ptap, p_holes, t["ring_width"]),
  "on VDD" => p_cont.overlapping(vdd_reach),
  "island" => islands(ptap),
}

# LU2: every P+ junction in NWell inside a closed N+ ring of ring_width, tied to VDD
n_holes = closed(ntap)
lu2 = {
  "open" => pdiff.not_inside(n_holes),
  "untied" => pdiff.inside(n_holes).not_inside(closed(ntap_tied)),
  "narrow" => narrow(ntap, n_holes, t["ring_width"]),
  "on VSS" => n_cont.overlapping(vss_reach),
  "island" => islands(ntap),
}

# LU3: N+ and P+ junctions at least n_to_p_min apart
lu3 = {
  "near" => ndiff.separation(pdiff, t["n_to_p_min"], euclidian).polygons,
  "touching" => ndiff.interacting(pdiff),
}

# LU4: NWell and the pSD frame and window at the template's positions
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

# LU5: no GatPoly over ring Activ
lu5 = { "over ring" => gatpoly & (ptap + ntap) }

rules = [["LU1", lu1, "N+ junctions in a closed P+ ring of #{t['ring_width']} um tied to VSS"],
         ["LU2", lu2, "P+ junctions in NWell in a closed N+ ring of #{t['ring_width']} um tied to VDD"],
         ["LU3", lu3, "N+ and P+ junctions at least #{t['n_to_p_min']} um apart"],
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
