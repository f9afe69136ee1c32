ac dec {{ points }} {{ start }} {{ stop }}
meas ac psrr_1mhz_db find vdb(vout) at={{ at }}
meas ac psrr_dc_db find vdb(vout) at={{ start }}
print psrr_1mhz_db psrr_dc_db
