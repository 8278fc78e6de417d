"""Measurements on sensorcyclicadc simulation results."""
