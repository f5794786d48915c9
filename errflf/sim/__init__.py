"""errflf.sim"""
