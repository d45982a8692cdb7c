"""Characterisation of the dual-rail cells from ngspice runs on their extracted netlists."""
