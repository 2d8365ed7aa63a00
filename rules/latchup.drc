# ------------------------------------------------------------------------------
# latchup.drc  LU.b: N+ Activ in p-well within 20 um of a substrate tie
# ------------------------------------------------------------------------------
# The specification's latch-up rule, measured again (SG13G2 layout rules, 7.2 Latch-up, LU.b:
# "max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um").
# Any portion: the part of an N+ region beyond 20 um is reported, not only a region that has
# no tie in reach at all. Distances are Euclidean to within 1%: the ties are grown in 0.25 um
# octagon steps. klayout -b -r rules/latchup.drc -rd input=X.gds -rd top_cell=T -rd report=R
source($input, $top_cell)
report("Hyad own rules: latch-up (LU.b)", $report)
deep
threads(1)

LU_B = 20.0

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)

pwell = extent.sized(LU_B + 1.0) - nwell - pwell_block
n_active = (activ - psd - nsd_block) & pwell        # N+ Activ in p-well: NMOS and N+ ties
tie = (activ & psd) & pwell                         # substrate ties (P+ Activ in p-well)

reach = tie
grown = 0.0
while grown < LU_B - 1e-6
  reach = reach.sized(0.25, octagon_limit)
  grown += 0.25
end
(n_active - reach).output("LU.b", "N+ Activ in p-well more than #{LU_B} um from a substrate tie")
