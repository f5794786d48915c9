"""errflf.report"""
