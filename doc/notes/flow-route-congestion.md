# Global routing stopped on congestion

At 40% core utilisation the block grew to 52% through timing repair, and the incremental global route after repair ended in GRT-0116 in the first run of the flow. The core is now sized for 30% utilisation.
