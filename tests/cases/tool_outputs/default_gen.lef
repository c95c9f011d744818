VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nlcm_ota_default 
    CLASS BLOCK  ;
    FOREIGN nlcm_ota_default 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 43.360 BY 32.535 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.910 18.800 1.150 32.535 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 1.390 19.280 1.630 32.535 ; 
        END 
    END inn 
    PIN out 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 2.830 9.475 3.070 32.535 ; 
        END 
    END out 
    PIN ibias 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal3 ;
                RECT 29.190 3.620 29.430 32.535 ; 
        END 
    END ibias 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 4.750 0.000 4.990 32.535 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.430 0.000 0.670 32.535 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 43.360 32.535 ; 
        LAYER Metal2 ;
            RECT 0.000 0.000 43.360 32.535 ; 
        LAYER Metal3 ;
            RECT 1.870 17.110 2.110 32.055 ; 
            RECT 2.350 17.590 2.590 32.535 ; 
            RECT 3.310 1.590 3.550 21.145 ; 
            RECT 3.790 22.295 4.030 30.010 ; 
            RECT 4.270 21.815 4.510 29.050 ; 
            RECT 5.230 0.025 5.470 9.285 ; 
            RECT 5.710 0.505 5.950 10.245 ; 
            RECT 26.195 2.180 26.435 19.110 ; 
            RECT 28.230 0.985 28.470 20.070 ; 
            RECT 28.710 2.660 28.950 19.590 ; 
    END 
END nlcm_ota_default 
END LIBRARY 

