# mc_garbled: a configuration cut off inside a table
[[spec]]
name = "supply_current_mc"
figure = "cmsweep.idd_ua
