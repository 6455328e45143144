"""Kit tables for sizing (sky130A at tt) and their generator, make_tables.py."""
