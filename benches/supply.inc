* ---------------------------------------------------------------------------
* supply.inc   three supplies through the package, ramped from zero
* ---------------------------------------------------------------------------
vsup_pa   sup_pa  0      pwl(0 0 5n {vdd})
lpk_pa    sup_pa  pk_pa  1n
rpk_pa    pk_pa   vdd_pa 0.2
vsup_drv  sup_drv 0      pwl(0 0 5n {vdd})
lpk_drv   sup_drv pk_drv 1n
rpk_drv   pk_drv  vdd_drv 0.2
vsup_aux  sup_aux 0      pwl(0 0 5n {vdd})
lpk_aux   sup_aux pk_aux 1n
rpk_aux   pk_aux  vdd_aux 0.2
