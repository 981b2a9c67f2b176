PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all views test signoff commit-views clean

all: views signoff

views:
	$(KLAYOUT) -zz -r crisp_rail/build.py -rd root=$(CURDIR) -rd out=build

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/supervisor.toml

# the committed abstracts and netlists that signoff's rebuilt check compares
commit-views: views
	mkdir -p views/lef views/spice
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

clean:
	rm -rf build
