# ------------------------------------------------------------------
# sw.mk: training library for ctypes and the logic bench
# ------------------------------------------------------------------
SW_CC     ?= gcc
SW_CFLAGS := -O2 -fPIC -Wall -Wextra -Werror -std=c11
SW_LIB    := build/sw/libtrain.so

.PHONY: sw

sw: $(SW_LIB)

$(SW_LIB): sw/train.c sw/train.h sw/sw.mk
	@mkdir -p $(dir $@)
	$(SW_CC) $(SW_CFLAGS) -shared -o $@ sw/train.c
