"""errflf.views"""
