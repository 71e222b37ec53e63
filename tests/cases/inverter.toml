# Narrow bounds keep the exhaustive search to some 260,000 nodes; the solvers get the same model.
# With the contacts held at Cnt.f, the optimum reaches one contact on a Metal2 strap.
max_sites = 3
contact_slack = 0.0
