# Narrow bounds keep the exhaustive search to some 60,000 nodes; the solvers get the same model.
max_sites = 3
contact_slack = 0.15
