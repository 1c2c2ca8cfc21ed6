"""orrinjectmixer measurements"""
