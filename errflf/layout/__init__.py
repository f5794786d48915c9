"""errflf.layout"""
