"""errflf.netlist"""
