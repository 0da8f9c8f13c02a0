foreach name [lsort [array names env SIGNOFF*]] { puts stderr "$name=$env($name)" }
exit 1
