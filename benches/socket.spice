* the driver in its socket: pins through 1 kohm from the tester's drivers, voltmeter loads
xtop rfin rfout vdd 0 en test_en det detref thrum_top
ren enable en 1k
rtest test test_en 1k
rdet det 0 10meg
rdetref detref 0 10meg
