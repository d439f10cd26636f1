# First integrator layout

INT1_GDS := build/layout/nemsd_int1.gds
INT1_CONFIG := signoff/nemsd_int1.toml

.PHONY: core pex layout-png

# draw the cell, every time, so that a patched script always shows in the GDS
core: $(VENV_STAMP)
	$(PYTHON) layout/nemsd_int1.py --out $(INT1_GDS)

# draw its picture for the README
layout-png: core
	klayout -zz -r layout/png.py -rd gds=$(INT1_GDS) -rd png=doc/nemsd_int1_layout.png

# extract it and settle the extracted integrator
pex: core
	signoff extract $(INT1_CONFIG) nemsd_int1
	signoff sim $(INT1_CONFIG) settle --corner $(CORNER) --out build/layout-work/pex-$(CORNER)
