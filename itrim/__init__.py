"""Itrim measurement code: figures that the benches print, picked from simulator output."""
