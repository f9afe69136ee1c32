noise v(vout) vsupply dec {{ points }} {{ start }} {{ stop }}
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv
