# cdl: the routed devarc_seq as kit cells for LVS, pins in the kit CDL's order
# LVS_ODB: the final database; LVS_CDL: the kit's CDL; LVS_OUT: the netlist written
read_db $::env(LVS_ODB)
write_cdl -masters $::env(LVS_CDL) $::env(LVS_OUT)
