"""errflf.gmid"""
