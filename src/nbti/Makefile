TCLCONFIG ?= $(firstword $(wildcard /usr/lib/*/tcl8.6/tclConfig.sh /usr/lib/tcl8.6/tclConfig.sh))
BUILD ?= ../../build/nbti
CC ?= gcc
# Portable code generation only: gcc 12 miscompiles under -march=native on some hosts.
CFLAGS ?= -O2 -ftree-vectorize -funroll-loops -Wall -Wextra -std=c99

$(BUILD)/libnbti.so: nbti.c fst.c psb.c map.c nbti.h map.h Makefile
	mkdir -p $(BUILD)
	. $(TCLCONFIG); $(CC) $(CFLAGS) -fPIC -shared -DUSE_TCL_STUBS -D_DEFAULT_SOURCE $$TCL_INCLUDE_SPEC -o $@ nbti.c fst.c psb.c map.c $$TCL_STUB_LIB_SPEC -lm

clean:
	rm -f $(BUILD)/libnbti.so

.PHONY: clean
