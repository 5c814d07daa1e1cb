* model library cut down for the trim bench's section reader
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include models.lib
.ENDL mos_tt

* typical with mismatch
.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include mismatch.lib
  .include models_mismatch.lib
.ENDL mos_tt_mismatch

.LIB mos_ss_mismatch
  .param sg13g2_lv_nmos_vfbo = 1.1
  .include models.lib
.ENDL mos_ss_mismatch
