modemux probe deck
.control
set num_threads=1
echo "runts = 0"
.endc
.end
