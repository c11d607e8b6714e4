alter @@PATH@[delvto] = $&@BASE@ - @OFFSET@
