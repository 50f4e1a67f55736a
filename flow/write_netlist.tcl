# every placed cell, fill, tap and decap included, for the supply bench
read_db $::env(RESULTS_DIR)/6_final.odb
write_verilog $::env(LAYOUT_NETLIST)
