# Corvane latch-up rules LU1 to LU6
#
#   klayout -b -r rules/latchup.drc -rd input=CELL.gds [-rd topcell=NAME] [-rd report=FILE.lyrdb] \
#       $(python -m corvane.template rd)
#
# Any marker, a missing or unreadable input and a missing or non-numeric number raise an error,
# so klayout exits non-zero.

NUMBERS = %w(ring_width n_to_p_min height nwell_bottom nwell_top nwell_side
             psd_band_low psd_band_high psd_column psd_middle_low psd_middle_high
             psd_window_low psd_window_high psd_window_inset ring_reach)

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
nsd = input(7, 0)
nsd_block = input(7, 21)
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

# classify Activ as the kit's deck derives NAct and PAct
# Drawn nSD makes Activ N+ even under pSD, so nSD over a P+ ring narrows or cuts it. Activ under
# neither implant is N+ unless nSD block covers it.
n_plus = activ & (nsd + (activ - psd - nsd_block))
p_plus = activ - n_plus
ptap = p_plus - nwell           # P+ tie: the ring around the NMOS
ntap = n_plus & nwell           # N+ tie: the ring around the PMOS
ndiff = n_plus - nwell          # NMOS source, drain and any other N+ junction in the substrate
pdiff = p_plus & nwell          # PMOS source, drain and any other P+ junction in NWell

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
p_ties = cont.inside(ptap).inside(vss_rail)
n_ties = cont.inside(ntap).inside(vdd_rail)
ptap_tied = ptap.interacting(p_ties)
ntap_tied = ntap.interacting(n_ties)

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

# LU6: every point of ring Activ within ring_reach of a rail Cont, along a path inside the ring Activ
# The kit's LU.d and LU.d1 pass over abutted ties, so the reach is measured here. The tie is cut into
# convex pieces. A path runs straight inside a piece and passes to the next only at a corner on an
# edge that both share, so a corner point joint carries nothing, as in LU1. Dijkstra over the corners
# gives an upper bound of each corner's distance, exact when the shortest path bends and changes
# piece only at corners, as it does in the template's rings. Every disk of reach lies inside the true
# circle (360 vertices 1 nm inside it, on the 1 nm grid), so no point beyond ring_reach passes and a
# point up to about 2 nm inside it can be marked.
DISK_POINTS = 360
GRID_STEP = 2000

# flatten and merge a layer, in database units
def flat(layer)
  region = RBA::Region::new
  layer.data.each { |polygon| region.insert(polygon) }
  region.merged
end

# draw a disk of radius (database units) around x, y, wholly inside the true circle
def disk(x, y, radius)
  r = radius - 1.0
  points = (0...DISK_POINTS).collect do |k|
    angle = 2 * Math::PI * k / DISK_POINTS
    RBA::Point::new(x + (r * Math.cos(angle)).round, y + (r * Math.sin(angle)).round)
  end
  RBA::Polygon::new(points)
end

# index items by bounding box on a coarse grid
def grid_keys(box)
  xs = (box.left.div(GRID_STEP)..box.right.div(GRID_STEP)).to_a
  xs.product((box.bottom.div(GRID_STEP)..box.top.div(GRID_STEP)).to_a)
end

def grid_index(items)
  index = Hash.new { |hash, key| hash[key] = [] }
  items.each { |item, box| grid_keys(box).each { |key| index[key] << item } }
  index
end

def grid_near(index, box)
  grid_keys(box).flat_map { |key| index.fetch(key, []) }.uniq
end

# measure from a point to a segment and to a polygon
def segment_distance(point, edge)
  ax, ay = edge.p1.x, edge.p1.y
  dx, dy = edge.p2.x - ax, edge.p2.y - ay
  length = dx * dx + dy * dy
  t = length == 0 ? 0.0 : (((point.x - ax) * dx + (point.y - ay) * dy).to_f / length).clamp(0.0, 1.0)
  Math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)
end

def polygon_distance(point, polygon)
  return 0.0 if polygon.inside?(point)
  least = Float::INFINITY
  polygon.each_edge { |edge| least = [least, segment_distance(point, edge)].min }
  least
end

# test whether two pieces share more than a point of their boundaries
def share_edge?(a, b)
  edges = []
  b.each_edge { |edge| edges << edge }
  found = false
  a.each_edge { |edge| found ||= edges.any? { |other| edge.coincident?(other) } }
  found
end

# return the part of tie that lies farther than reach (database units) from sources along the tie
def beyond_reach(tie, sources, reach)
  pieces = []
  tie.each do |polygon|
    polygon.decompose_convex(RBA::Polygon::PO_any).each { |piece| pieces << RBA::Polygon::new(piece) }
  end

  # find the corners on each piece's boundary
  points = {}
  pieces.each { |piece| piece.each_point_hull { |point| points[[point.x, point.y]] = point } }
  points = points.values
  point_index = grid_index(points.each_with_index.collect { |point, i| [i, RBA::Box::new(point, point)] })
  held = pieces.collect do |piece|
    grid_near(point_index, piece.bbox).select { |i| piece.inside?(points[i]) }
  end

  # make one node per piece and corner, linked to the same corner of pieces that share an edge
  nodes = []
  node_of = {}
  held.each_with_index do |corners, p|
    corners.each { |i| node_of[[p, i]] = nodes.size; nodes << [p, i] }
  end
  holders = Hash.new { |hash, key| hash[key] = [] }
  nodes.each { |p, i| holders[i] << p }
  links = Hash.new { |hash, key| hash[key] = [] }
  holders.each do |i, list|
    list.combination(2).each do |a, b|
      next unless share_edge?(pieces[a], pieces[b])
      links[node_of[[a, i]]] << node_of[[b, i]]
      links[node_of[[b, i]]] << node_of[[a, i]]
    end
  end

  # clip the sources to each piece
  source_list = []
  sources.each { |polygon| source_list << polygon }
  source_index = grid_index(source_list.each_with_index.collect { |polygon, i| [i, polygon.bbox] })
  clipped = pieces.collect do |piece|
    near = RBA::Region::new
    grid_near(source_index, piece.bbox).each { |i| near.insert(source_list[i]) }
    found = []
    (near & RBA::Region::new(piece)).each { |polygon| found << polygon }
    found
  end

  # start each node at its nearest source in the same piece, then run Dijkstra
  distance = nodes.collect do |p, i|
    clipped[p].collect { |polygon| polygon_distance(points[i], polygon) }.min || Float::INFINITY
  end
  queue = distance.each_with_index.select { |d, _| d.finite? }.sort
  done = Array.new(nodes.size, false)
  until queue.empty?
    d, node = queue.shift
    next if done[node]
    done[node] = true
    p, i = nodes[node]
    steps = held[p].collect { |j| [node_of[[p, j]], points[i].distance(points[j])] }
    steps += links[node].collect { |other| [other, 0.0] }
    steps.each do |other, length|
      next if done[other] || d + length >= distance[other]
      distance[other] = d + length
      entry = [distance[other], other]
      queue.insert(queue.bsearch_index { |e| (e <=> entry) >= 0 } || queue.size, entry)
    end
  end

  # cover each piece with disks around its corners and with its sources grown by reach
  grown = disk(0, 0, reach)
  reached = RBA::Region::new
  pieces.each_with_index do |piece, p|
    area = RBA::Region::new
    held[p].each do |i|
      left = reach - distance[node_of[[p, i]]]
      area.insert(disk(points[i].x, points[i].y, left)) if left > 2
    end
    clipped[p].each { |polygon| area.insert(polygon.minkowski_sum(grown, false)) }
    reached += area & RBA::Region::new(piece)
  end
  tie - reached
end

def as_layer(region)
  polygon_layer.tap { |layer| region.each { |polygon| layer.insert(polygon.to_dtype(dbu)) } }
end

reach = t["ring_reach"] / dbu
lu6 = {
  "P+ ring" => as_layer(beyond_reach(flat(ptap), flat(p_ties), reach)),
  "N+ ring" => as_layer(beyond_reach(flat(ntap), flat(n_ties), reach)),
}

rules = [["LU1", lu1, "N+ junctions in a closed P+ ring of #{t['ring_width']} um tied to VSS"],
         ["LU2", lu2, "P+ junctions in NWell in a closed N+ ring of #{t['ring_width']} um tied to VDD"],
         ["LU3", lu3, "N+ and P+ junctions at least #{t['n_to_p_min']} um apart"],
         ["LU4", lu4, "NWell, pSD frame and window at the template's positions"],
         ["LU5", lu5, "no GatPoly over ring Activ"],
         ["LU6", lu6, "ring Activ within #{t['ring_reach']} um of a rail Cont along the ring"]]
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
