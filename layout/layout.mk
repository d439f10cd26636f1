# First integrator layout

INT1_GDS := build/layout/nemsd_int1.gds
INT1_CONFIG := signoff/nemsd_int1.toml

.PHONY: core pex

# draw the cell and its picture
core: $(VENV_STAMP)
	$(PYTHON) layout/nemsd_int1.py --out $(INT1_GDS)
	klayout -zz -r layout/png.py -rd gds=$(INT1_GDS) -rd png=doc/nemsd_int1_layout.png

# extract it and settle the extracted integrator
pex: core
	signoff extract $(INT1_CONFIG) nemsd_int1
	signoff sim $(INT1_CONFIG) settle --corner $(CORNER) --out build/layout-work/pex-$(CORNER)
