Short report excerpts in the shape of the stock OpenROAD flow's (6_finish.rpt, 5_2_route.log,
5_route_drc.rpt, 6_report.log), written by hand for tests/test_flow.py: the paths are cut to their
last lines and the counts are made up so that each part of the violations shows.
