# Corvane latch-up rules LU1 to LU6
#
#   klayout -b -r rules/latchup.drc -rd input=CELL.gds [-rd topcell=NAME] [-rd report=FILE.lyrdb] \
#       $(python -m corvane.template rd)
#
# With -rd block=1 the input is a placed block of row cells instead of one row cell.
# Any marker, a missing or unreadable input, a missing or non-numeric number and, in block mode,
# a row cell placed off the grid raise an error, so klayout exits non-zero.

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

mode = rd("block") || "0"
%w(0 1).include?(mode.to_s) || raise("latchup: block must be 0 or 1, not '#{mode}'")
block = mode.to_s == "1"
t["site_width"] = number("site_width") if block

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

def nm(value)
  (value / dbu).round
end

height = nm(t["height"])

# Each placement is a row cell's transformation into the top cell and its width, in database units.
# A cell on its own is one placement at the origin.
if block
  ORIENTATIONS = %w(R0 R90 R180 R270 MX M45 MY M135)

  def um(value)
    format("%.3f", value * dbu)
  end

  # name a placed cell by its master, ORFS instance name, lower left corner and orientation
  def placed_name(iter, placed, rot)
    instance = iter.path.empty? ? nil : iter.path.last.inst.property(1)
    "#{iter.cell.name}#{instance ? " (#{instance})" : ''} at x #{um(placed.left)} y #{um(placed.bottom)} " \
      "#{rot ? ORIENTATIONS[rot] : 'at an angle'}"
  end

  # check one placed prBoundary; return the placement or the problem
  def placement(iter, height, site)
    shape = iter.shape
    local = shape.bbox
    trans = iter.trans
    placed = trans * local
    rot = trans.is_ortho? ? trans.s_trans.rot : nil
    where = placed_name(iter, placed, rot)
    rectangle = shape.is_box? || (shape.is_polygon? && shape.polygon.is_box?)
    if !rectangle || local.left != 0 || local.bottom != 0 || local.top != height
      "#{where} is not a row cell: its prBoundary is #{local.to_dtype(dbu)}, expected x 0 and y 0 to #{um(height)} um"
    elsif local.width % site != 0
      "#{where} is not a whole number of #{um(site)} um sites wide"
    elsif trans.is_mag? || [trans.disp.x, trans.disp.y].any? { |v| (v - v.round).abs > 1e-6 }
      "#{where} is scaled or off the database grid (#{trans})"
    elsif rot.nil? || rot.odd?
      "#{where} is turned; a row takes R0, MX, MY and R180 only"
    elsif placed.bottom % height != 0
      "#{where} is off the row grid (rows every #{um(height)} um from y 0)"
    else
      { trans: trans, width: local.width, box: placed, flipped: rot == 2 || rot == 4, where: where }
    end
  end

  # collect every prBoundary below the top cell, each one a placed row cell, and sort them into rows
  def row_cells(layout, top, height, site)
    found, problems = [], []
    index = layout.find_layer(189, 4)
    iter = index && layout.begin_shapes(top, index)
    until iter.nil? || iter.at_end?
      # the top cell's own prBoundary is the die area
      if iter.cell_index != top.cell_index
        result = placement(iter, height, site)
        result.is_a?(String) ? problems << result : found << result
      end
      iter.next
    end

    # hold every cell to the site grid that most cells share
    phase = found.group_by { |cell| cell[:box].left % site }.max_by { |_, cells| cells.size }&.first
    off_site, found = found.partition { |cell| cell[:box].left % site != phase }
    off_site.each { |cell| problems << "#{cell[:where]} is off the #{um(site)} um site grid of the other cells" }

    # Rows must hold one orientation each, alternate with the rows they touch and overlap nowhere.
    # Every gap between two cells of a row is kept as a marker.
    rows = found.group_by { |cell| cell[:box].bottom / height }
    gaps = []
    rows.keys.sort.each do |row|
      cells = rows[row].sort_by { |cell| [cell[:box].left, cell[:box].right] }
      if cells.collect { |cell| cell[:flipped] }.uniq.size > 1
        problems << "row at y #{um(row * height)} holds flipped and unflipped cells"
      end
      below = rows[row - 1]
      if below && below.first[:flipped] == cells.first[:flipped]
        problems << "rows at y #{um((row - 1) * height)} and #{um(row * height)} " \
                    "are not flipped about their shared rail"
      end
      last = cells.first
      cells.drop(1).each do |cell|
        if cell[:box].left < last[:box].right
          problems << "#{cell[:where]} overlaps #{last[:where]}"
        elsif cell[:box].left > last[:box].right
          gaps << RBA::Box::new(last[:box].right, cell[:box].bottom, cell[:box].left, cell[:box].top)
        end
        last = cell if cell[:box].right > last[:box].right
      end
    end
    [found, rows.size, gaps, problems]
  end

  places, row_count, gaps, problems = row_cells(source.layout, source.cell_obj, height, nm(t["site_width"]))
  problems.each { |problem| puts "placement: #{problem}" }
  problems.empty? || raise("latchup: #{name} has #{problems.size} placement problems (listed above)")
  places.empty? && raise("latchup: #{name} holds no row-cell instance (prBoundary 189/4 below the top cell)")
  puts "block #{name}: #{places.size} row cells in #{row_count} rows, #{gaps.size} gaps"
else
  # require a row cell
  box = boundary.bbox
  if boundary.is_empty? || box.left.abs > 1e-6 || box.bottom.abs > 1e-6 || (box.top - t["height"]).abs > 1e-6
    raise("latchup: #{name} is not a row cell: its prBoundary is #{box.to_s}, expected x 0 and y 0 to #{t['height']} um")
  end
  places = [{ trans: RBA::ICplxTrans::new, width: nm(box.width), flipped: false,
              box: RBA::Box::new(0, 0, nm(box.width), height) }]
end

# map the template boxes drawn for each cell's width into the top cell through its transformation
def mapped(places)
  polygon_layer.tap do |layer|
    places.each { |cell| yield(cell[:width]).each { |box| layer.insert((cell[:trans] * box).to_dtype(dbu)) } }
  end
end

# join each rail's edges along every row into lines, full length or 1 nm short at both ends
def rail_lines(places, top_rail, inset)
  lines = Hash.new { |hash, key| hash[key] = [] }
  places.each do |cell|
    on_top = cell[:flipped] != top_rail
    lines[on_top ? cell[:box].top : cell[:box].bottom] << [cell[:box].left, cell[:box].right]
  end
  polygon_layer.tap do |layer|
    lines.each do |y, spans|
      joined = []
      spans.sort.each do |low, high|
        if joined.last && low <= joined.last[1]
          joined.last[1] = [joined.last[1], high].max
        else
          joined << [low, high]
        end
      end
      joined.each { |low, high| layer.insert(RBA::Box::new(low + inset, y - 1, high - inset, y + 1).to_dtype(dbu)) }
    end
  end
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

# A rail is Metal1 that carries the rail's label and runs the whole length of that rail's edge, in a
# block the edges of every row that shares it joined into one line. A label on a stray Metal1 island
# therefore ties nothing. Note that covering also drops Metal1 that covers a line only in part, so
# neither half of a rail cut across ties anything.
vss_reach = metal1.interacting(text.texts("VSS")).covering(rail_lines(places, false, 0))
vdd_reach = metal1.interacting(text.texts("VDD")).covering(rail_lines(places, true, 0))

# Merging joins Metal1 that meets a rail only at a corner point, and such a joint must not tie a ring.
# Find the rails again on Metal1 shrunk by 1 nm and grow them back, then tie rings to these alone.
metal1_core = metal1.sized(-0.001)
vss_rail = metal1_core.interacting(text.texts("VSS")).covering(rail_lines(places, false, 1)).sized(0.001)
vdd_rail = metal1_core.interacting(text.texts("VDD")).covering(rail_lines(places, true, 1)).sized(0.001)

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

# LU4: NWell and the pSD frame and window at the template's positions, in a block those of every cell
col = nm(t["psd_column"])
inset = nm(t["psd_window_inset"])
side = nm(t["nwell_side"])
band = [nm(t["psd_band_low"]), nm(t["psd_band_high"])]
middle = [nm(t["psd_middle_low"]), nm(t["psd_middle_high"])]
nwell_box = mapped(places) { |w| [RBA::Box::new(-side, nm(t["nwell_bottom"]), w + side, nm(t["nwell_top"]))] }
frame = mapped(places) do |w|
  [RBA::Box::new(-col, band[0], w + col, band[1]), RBA::Box::new(-col, middle[0], w + col, middle[1]),
   RBA::Box::new(-col, band[0], col, middle[1]), RBA::Box::new(w - col, band[0], w + col, middle[1])]
end
window = mapped(places) { |w| [RBA::Box::new(inset, nm(t["psd_window_low"]), w - inset, nm(t["psd_window_high"]))] }
nmos_window = mapped(places) { |w| [RBA::Box::new(col, band[1], w - col, middle[0])] }
lu4 = {
  "nwell" => nwell ^ nwell_box,
  "frame open" => frame - psd,
  "psd outside" => psd - frame - window - nmos_window,
}
# Every gap in a row must hold a tap: a gap of one or two sites breaks the kit's Act.b, pSD.b or NW.b.
lu4["row gap"] = polygon_layer.tap { |layer| gaps.each { |gap| layer.insert(gap.to_dtype(dbu)) } } if block

# LU5: no GatPoly over ring Activ
lu5 = { "over ring" => gatpoly & (ptap + ntap) }

# LU6: every point of ring Activ within ring_reach of a rail Cont, along a path inside the ring Activ
# The kit's LU.d and LU.d1 pass over abutted ties, so the reach is measured here. The tie is cut into
# convex pieces. A path runs straight inside a piece and passes to the next only at a corner on an
# edge that both share, so a corner point joint carries nothing, as in LU1. Dijkstra over the corners
# gives an upper bound of each corner's distance, exact when the shortest path bends and changes
# piece only at corners, as it does in the template's rings. Every disk of reach lies inside the true
# circle (360 vertices 1 nm inside it, on the 1 nm grid), so no point beyond ring_reach passes and a
# point up to about 2 nm inside it can be marked. A block's rows make long pieces with many corners,
# so a long box is cut into tiles and any tile that one disk takes in whole is not drawn at all.
DISK_POINTS = 360
GRID_STEP = 2000
TILE_LENGTH = 1000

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
  if polygon.is_box?
    box = polygon.bbox
    return Math.hypot([box.left - point.x, 0, point.x - box.right].max,
                      [box.bottom - point.y, 0, point.y - box.top].max)
  end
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

# binary heap of [distance, node], least distance first
class Heap
  def initialize
    @items = []
  end

  def empty?
    @items.empty?
  end

  def push(key, value)
    @items << [key, value]
    child = @items.size - 1
    while child > 0
      parent = (child - 1) / 2
      break if (@items[parent] <=> @items[child]) <= 0
      @items[parent], @items[child] = @items[child], @items[parent]
      child = parent
    end
  end

  def pop
    top = @items.first
    last = @items.pop
    return top if @items.empty?
    @items[0] = last
    parent = 0
    loop do
      child = 2 * parent + 1
      break if child >= @items.size
      child += 1 if child + 1 < @items.size && (@items[child + 1] <=> @items[child]) < 0
      break if (@items[parent] <=> @items[child]) <= 0
      @items[parent], @items[child] = @items[child], @items[parent]
      parent = child
    end
    top
  end
end

# cut a box longer than TILE_LENGTH into tiles along its length; keep any other piece whole
def tiles(piece)
  box = piece.bbox
  return [piece] unless piece.is_box? && [box.width, box.height].max > TILE_LENGTH
  across = box.width >= box.height
  length = across ? box.width : box.height
  count = (length.to_f / TILE_LENGTH).ceil
  (0...count).collect do |k|
    low = (length * k / count)
    high = (length * (k + 1) / count)
    if across
      RBA::Polygon::new(RBA::Box::new(box.left + low, box.bottom, box.left + high, box.top))
    else
      RBA::Polygon::new(RBA::Box::new(box.left, box.bottom + low, box.right, box.bottom + high))
    end
  end
end

# radius of the circle that a disk drawn by disk() always contains, vertices rounded to the grid
def inner(radius)
  (radius - 1.0) * Math.cos(Math::PI / DISK_POINTS) - 1.0
end

# Return the part of a convex tile that no disk and no grown source covers, or nil when none is left.
# A convex tile lies within a drawn disk or a grown convex source as soon as all its vertices lie
# within the disk's inner circle, so the tile is passed over without drawing it.
def uncovered(tile, circles, sources, reach)
  hull = []
  tile.each_point_hull { |point| hull << point }
  return nil if circles.any? { |x, y, left| hull.all? { |point| Math.hypot(point.x - x, point.y - y) <= inner(left) } }
  return nil if sources.any? { |polygon| hull.all? { |point| polygon_distance(point, polygon) <= inner(reach) } }
  box = tile.bbox
  area = RBA::Region::new
  circles.each do |x, y, left|
    gap_x = [box.left - x, 0, x - box.right].max
    gap_y = [box.bottom - y, 0, y - box.top].max
    area.insert(disk(x, y, left)) if left > 2 && Math.hypot(gap_x, gap_y) < left
  end
  grown = disk(0, 0, reach)
  sources.each do |polygon|
    source = polygon.bbox
    gap_x = [box.left - source.right, 0, source.left - box.right].max
    gap_y = [box.bottom - source.top, 0, source.bottom - box.top].max
    area.insert(polygon.minkowski_sum(grown, false)) if Math.hypot(gap_x, gap_y) < reach
  end
  left_over = RBA::Region::new(tile) - area
  left_over.is_empty? ? nil : left_over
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
  xs = points.collect(&:x)
  ys = points.collect(&:y)
  piece_nodes = held.each_with_index.collect { |corners, p| corners.collect { |i| node_of[[p, i]] } }
  heap = Heap::new
  distance.each_with_index { |d, node| heap.push(d, node) if d.finite? }
  done = Array.new(nodes.size, false)
  until heap.empty?
    d, node = heap.pop
    next if done[node]
    done[node] = true
    p, i = nodes[node]
    x, y = xs[i], ys[i]
    held[p].each_with_index do |j, k|
      other = piece_nodes[p][k]
      next if done[other]
      length = d + Math.hypot(xs[j] - x, ys[j] - y)
      next if length >= distance[other]
      distance[other] = length
      heap.push(length, other)
    end
    links[node].each do |other|
      next if done[other] || d >= distance[other]
      distance[other] = d
      heap.push(d, other)
    end
  end

  # Cover each piece with disks around its corners and with its sources grown by reach, a long box
  # in tiles so that each tile meets only the disks near it.
  circles = held.each_with_index.collect do |corners, p|
    corners.each_with_index.collect { |i, k| [xs[i], ys[i], reach - distance[piece_nodes[p][k]]] }
           .select { |_, _, left| left > 0 }
  end
  unreached = RBA::Region::new
  pieces.each_with_index do |piece, p|
    tiles(piece).each do |tile|
      left_over = uncovered(tile, circles[p], clipped[p], reach)
      unreached += left_over if left_over
    end
  end
  unreached.merged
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
    # Report a block's markers flat, each at its place in the block, not in a cell that many instances share.
    markers = markers.flatten if block && markers.is_deep?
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
