# orrinjectmixer

# Tables written by the sizing target
SIZING_TABLES := sizing/tables/lv_nmos.csv sizing/tables/lv_pmos.csv

.PHONY: sizing

# Sweep the gm/ID tables and print the first-cut points
sizing:
	python3 sizing/gmid.py
	python3 sizing/report.py

# Build the tables when a target needs them and they are missing or stale
$(SIZING_TABLES) &: sizing/gmid.py
	python3 sizing/gmid.py
