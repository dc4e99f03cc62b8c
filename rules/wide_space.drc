$topcell ? source($input, $topcell) : source($input)
report("Wide-metal spacing", $report)
threads(1)

raise "#{$input}: top cell #{source.cell_name} holds no shapes" if source.cell_obj.bbox.empty?

# LAYERS
metal1 = input(8, 0)
metals = { 2 => input(10, 0), 3 => input(30, 0), 4 => input(50, 0), 5 => input(67, 0) }
topmetal2 = input(134, 0)
inductor = input(27, 0)

# GAPS BESIDE WIDE LINES
# A line exactly as wide as the limit vanishes in the opening, and the run limit is raised by
# one database unit, so both limits are strict as in the kit's deck.
# The kit's separation from the opened layer finds no gap between two wide lines, because
# each wide edge shields its own metal edge. We check the opened layer against itself too
# and merge the two results, so each gap is one marker.
def wide_gaps(metal, wide_source, width, space, run)
  wide = wide_source.sized(-width / 2.0).sized(width / 2.0)
  limits = projection_limits(run + dbu, nil)
  beside = metal.separation(wide, space, limits).polygons
  between = wide.space(space, limits).polygons
  beside.or(between)
end

# METAL1
wide_gaps(metal1, metal1, 0.3, 0.22, 1.0).output("M1.e", "Metal1 space below 0.22 um beside a line wider than 0.3 um, run above 1 um")

# METAL2 TO METAL5
metals.each do |number, metal|
  wide_gaps(metal, metal, 0.39, 0.24, 1.0).output("M#{number}.e", "Metal#{number} space below 0.24 um beside a line wider than 0.39 um, run above 1 um")
end

# METAL1 TO METAL5 ABOVE 10 UM
{ 1 => metal1 }.merge(metals).each do |number, metal|
  wide_gaps(metal, metal, 10.0, 0.6, 10.0).output("M#{number}.f", "Metal#{number} space below 0.6 um beside a line wider than 10 um, run above 10 um")
end

# TOPMETAL2
# Inductor traces (IND, 27/0) are not wide lines for this rule, as in the kit's deck.
wide_gaps(topmetal2, topmetal2.not(inductor), 5.0, 5.0, 50.0).output("TM2.bR", "TopMetal2 space below 5 um beside a line wider than 5 um, run above 50 um")
