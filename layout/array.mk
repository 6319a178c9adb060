MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: array

array: build/array/cdac.gds

# magic reads its script from stdin once the script stops, so an error must meet /dev/null and not a hang
build/array/cdac.gds: layout/cdac.tcl layout/cdac_place.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl < /dev/null > $(@D)/magic.log 2>&1 || { cat $(@D)/magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "make array: no $@" >&2; exit 1; }
