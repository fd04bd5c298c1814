return {
    band_ghz {3.1 10.6}
    stability_band_ghz {0.1 30}
    vdd_v 1.2
    lfeed_nh {0 1}

    binding {
        s21_min_db 10
        s11_max_db -10
        s22_max_db -8
        nf_max_db 5
        pdc_max_mw 10
        k_min 1
        delta_max 1
        mismatch_sam