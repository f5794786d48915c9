"""errflf.sizing"""
