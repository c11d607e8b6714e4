let delvto_now = @@PATH@[delvto]
echo "ital: delvto @LABEL@ @INSTANCE@ value=$&delvto_now base=$&@BASE@ offset=@OFFSET@"
