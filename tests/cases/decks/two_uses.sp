* two references to sw_polycd
${models}
V1 a 0 1
R1 a 0 {1e6 + sw_polycd*1e12}
R2 a 0 {1e6 + sw_polycd*1e12}
.end
