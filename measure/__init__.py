"""Figures extracted from ngspice runs of the sesvat testbenches."""
