# Wide-line spacing rules of IHP SG13G2, as the specification's Style paragraph gives them:
# the space beside a line wider than a width, over a parallel run longer than a length.
# KLayout runset, run by scripts/layout_rules.tcl:
#   klayout -b -r scripts/wide_lines.drc -rd input=CELL.gds -rd report=CELL.lyrdb
#
# A line is wide where it survives shrinking by half the width and growing back. The check
# takes the edges of the real line that bound such a wide part, and measures their projected
# separation to every edge of the layer, so a narrow line beside a wide one is caught as well
# as two wide ones. The two directions of one pair give the same marker, which the merge joins,
# so each marker is one place where two lines are too close.

source($input)
report("wide-line spacings", $report)
flat
threads(1)

def wide_space(layer, name, width, run, space)
  wide = layer.sized(-width / 2.0).sized(width / 2.0)
  close = (layer.edges & wide.edges).separation(layer.edges, space, projection,
                                                projection_limits(run + 0.001, nil))
  close.polygons.merged.output(name, "space beside a line wider than #{width} um over a run of more than #{run} um is #{space} um")
end

metal1 = input(8, 0)
wide_space(metal1, "M1.e", 0.3, 1.0, 0.22)
wide_space(metal1, "M1.f", 10.0, 10.0, 0.6)

[[2, 10], [3, 30], [4, 50], [5, 67]].each do |n, number|
  metal = input(number, 0)
  wide_space(metal, "M#{n}.e", 0.39, 1.0, 0.24)
  wide_space(metal, "M#{n}.f", 10.0, 10.0, 0.6)
end

wide_space(input(134, 0), "TM2.bR", 5.0, 50.0, 5.0)
