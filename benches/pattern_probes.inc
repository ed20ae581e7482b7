* probes of the pattern runs
.save v(clk) v(xmem.sae) v(capture3) v(capture2) v(capture1) v(capture0)
.save v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
.save v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
.save v(xmem.wl16) v(xmem.wl17) v(xmem.wl18) v(xmem.wl19) v(xmem.wl20) v(xmem.wl21) v(xmem.wl22) v(xmem.wl23)
.save v(xmem.wl24) v(xmem.wl25) v(xmem.wl26) v(xmem.wl27) v(xmem.wl28) v(xmem.wl29) v(xmem.wl30) v(xmem.wl31)
.save v(xmem.wl32) v(xmem.wl33) v(xmem.wl34) v(xmem.wl35) v(xmem.wl36) v(xmem.wl37) v(xmem.wl38) v(xmem.wl39)
.save v(xmem.wl40) v(xmem.wl41) v(xmem.wl42) v(xmem.wl43) v(xmem.wl44) v(xmem.wl45) v(xmem.wl46) v(xmem.wl47)
.save v(xmem.wl48) v(xmem.wl49) v(xmem.wl50) v(xmem.wl51) v(xmem.wl52) v(xmem.wl53) v(xmem.wl54) v(xmem.wl55)
.save v(xmem.wl56) v(xmem.wl57) v(xmem.wl58) v(xmem.wl59) v(xmem.wl60) v(xmem.wl61) v(xmem.wl62) v(xmem.wl63)
