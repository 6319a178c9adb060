.PHONY: comparator

comparator: build/comparator/comparator.gds

# the kit's device generators come from the magicrc; an error stops the script at /dev/null as in array.mk
build/comparator/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null > $(@D)/magic.log 2>&1 || { cat $(@D)/magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "make comparator: no $@" >&2; exit 1; }
