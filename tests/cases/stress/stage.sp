One extracted pump stage, its ports on nets of the same names
xs1 vin vout vpol fp fn wprev w VSS spot_cp_stage
.end
