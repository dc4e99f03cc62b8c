$topcell ? source($input, $topcell) : source($input)
report("LU.b", $report)
threads(1)

raise "#{$input}: top cell #{source.cell_name} holds no shapes" if source.cell_obj.bbox.empty?

# LAYERS
activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)

# N+ AREA AND TIES
# N+ is any Activ that pSD does not cover, because Magic writes no nSD for nMOS or ties.
nplus = activ.not(psd).not(nwell)
ptap = activ.and(psd).not(nwell)

# REACH OF THE TIES
# The ties are grown by a 512-gon on the 20 um circle rather than sized, because square
# sizing reaches 28 um on a diagonal and octagon sizing 21.6 um at 22.5 degrees. The
# polygon falls short of the circle by less than 1 nm.
radius = (20.0 / dbu).round
disk = RBA::Polygon::ellipse(RBA::Box::new(-radius, -radius, radius, radius), 512)
reach = DRC::DRCLayer::new(self, ptap.data.minkowski_sum(disk))

# CHECK
nplus.not(reach).output("LU.b", "N+ Activ outside NWell farther than 20 um from a substrate tie")
