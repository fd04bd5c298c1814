return {
    band_ghz {3.1 10.6}
    stability_band_ghz {0.1 30}
    vdd_v 1.2
    gain_db 12
    lfeed_nh {0 1}

    binding {
        s21_min_db 10
        s11_max_db -10
        s22_max_db -8
        nf_max_db 5
        pdc_max_mw 10
        k_min 1
        delta_max 1
        mismatch_samples 20
    }

    stretch {
        s21_ripple_max_db 2
        iip3_min_dbm -10
        area_max_um2 600000
    }

    corners {
        tt      {process tt vdd 1.2  temp 27  res typ cap typ}
        ss_hot  {process ss vdd 1.14 temp 85  res wcs cap wcs}
        ff_cold {process ff vdd 1.26 temp -40 res bcs cap bcs}
        ff_hot  {process ff vdd 1.26 temp 85  res bcs cap bcs}
    }

    crossings {
        ss_cold     {process ss vdd 1.14 temp -40 res wcs cap wcs}
        ff_hot_1v14 {process ff vdd 1.14 temp 85  res bcs cap bcs}
    }
}
