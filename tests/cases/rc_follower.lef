MACRO rc_follower
  CLASS CORE ;
  SIZE 0.92 BY 2.38 ;
END rc_follower
