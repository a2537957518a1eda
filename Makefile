export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
PYTHON ?= python3

.PHONY: all logic loop vco pump powerup measure-tests signoff test clean

all: logic

logic:
	$(MAKE) -C rtl logic

# the closed loop at the typical corner, every analog block as transistors
loop: logic
	signoff sim signoff/pll.toml loop --corner tt

vco pump powerup:
	signoff sim signoff/pll.toml $@ --corner tt

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/pll.toml

# build, measurement tests, then the whole sign-off; the pending list is printed either way
test: logic measure-tests
	status=0; signoff run signoff/pll.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
