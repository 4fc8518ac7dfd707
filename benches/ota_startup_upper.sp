Carvox shared OTA, output common mode 32 periods after the supply ramp, cmc started at the upper rail
.include ../spice/carvox_analog.spice

* A bench device holds cmc at VDDA until rst_n rises, so the CMFB has to pull it down from the upper rail.
.param trelease = 5u
.param start_level = 1
.include ota_startup.inc
.end
