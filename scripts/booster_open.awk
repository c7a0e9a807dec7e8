# A1 and core with the booster loops cut

# Reads A1's netlist, then the core's. Every cut is counted and the counts
# are written as parameters, so that the booster bench can refuse a netlist
# in which a cut was missed or made twice.
FNR == 1 { file++ }

# cut each cascode gate from its booster output
file == 1 && $1 == ".subckt" && $2 == "kiezo_input_amp" { $2 = "kiezo_input_amp_open"; renamed_amp++ }
file == 1 && $1 == "XM23" && $3 == "GP" { $3 = "GPC"; cut_p++ }
file == 1 && $1 == "XM24" && $3 == "GN" { $3 = "GNC"; cut_n++ }

# place the cut A1 in a copy of the core
file == 2 && $1 == ".subckt" && $2 == "kiezo_core" { $2 = "kiezo_core_open"; renamed_core++ }
file == 2 && $1 == ".ends" && $2 == "kiezo_core" { $2 = "kiezo_core_open" }
file == 2 && $1 == "XA1" && $NF == "kiezo_input_amp" { $NF = "kiezo_input_amp_open"; placed_amp++ }

{ print }

END {
  print ""
  printf ".param booster_cut_p=%d booster_cut_n=%d booster_core_cut=%d\n", cut_p, cut_n, placed_amp * renamed_amp * renamed_core
}
