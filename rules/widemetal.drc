# ------------------------------------------------------------------------------
# widemetal.drc  spacing beside wide metal lines, Metal1 to Metal5
# ------------------------------------------------------------------------------
# The specification's wide-metal spacing rule, measured again (SG13G2 layout rules, 5.16 Metal1
# M1.e/M1.f and 5.17 Metaln Mn.e/Mn.f): where one of two lines is wider than W and they run
# side by side over more than L, they are at least S apart.
#   M1.e  W 0.30  L 1.0  S 0.22      Mn.e  W 0.39  L 1.0  S 0.24
#   M1.f  W 10.0  L 10.0 S 0.60      Mn.f  W 10.0  L 10.0 S 0.60
# The wide part of a layer is what survives shrinking by W/2 and growing back; its edges are
# held against every edge of the layer, with the run measured as the edges' projection.
# klayout -b -r rules/widemetal.drc -rd input=X.gds -rd top_cell=T -rd report=R
source($input, $top_cell)
report("Hyad own rules: wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f)", $report)
deep
threads(1)

METALS = [["M1", 8], ["M2", 10], ["M3", 30], ["M4", 50], ["M5", 67]]
RULES = { "M1" => [["e", 0.30, 1.0, 0.22], ["f", 10.0, 10.0, 0.60]],
          "Mn" => [["e", 0.39, 1.0, 0.24], ["f", 10.0, 10.0, 0.60]] }

METALS.each do |name, layer|
  metal = input(layer, 0)
  RULES[name == "M1" ? "M1" : "Mn"].each do |tag, width, run, space|
    wide = metal.sized(-width / 2).sized(width / 2)
    bad = metal.separation(wide, space, projection, projection_limits(run + 0.001, nil))
    bad.output("#{name}.#{tag}", "#{name}: lines beside a line wider than #{width} um, " +
                                 "run over #{run} um, less than #{space} um apart")
  end
end
