"""Planted faults: each applies one defect to a copy of a design source or layout.

Each fault names the check expected to catch it; tests under tests/ prove that
the check fails on the fault and passes without it.
"""
