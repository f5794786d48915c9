"""errflf.synthesis"""
