* typed-in oxide thicknesses that the tests need
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'
+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'
